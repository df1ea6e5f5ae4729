# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_08"
row = [{ name = "m1", w = 0.2, l = 1.55, ng = 1, drain = "B", gate = "D", source = "C" }, { name = "m2", w = 1.44, l = 0.34, ng = 6, drain = "C", gate = "VSS", source = "VSS" }]
dummies = 2
model = "sg13_lv_nmos"

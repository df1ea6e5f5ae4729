# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_03"
row = [{ name = "m1", w = 4.21, l = 1.8, ng = 1, drain = "B", gate = "B", source = "D" }, { name = "m2", w = 1.2, l = 1.69, ng = 4, drain = "VSS", gate = "VSS", source = "VSS" }]
dummies = 2
model = "sg13_lv_nmos"

# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_09"
row = [{ name = "m1", w = 17.44, l = 0.35, ng = 4, drain = "C", gate = "A", source = "D" }, { name = "m2", w = 0.44, l = 0.95, ng = 2, drain = "A", gate = "C", source = "B" }, { name = "m3", w = 15.85, l = 0.81, ng = 5, drain = "B", gate = "A", source = "VSS" }]
dummies = 4
model = "sg13_lv_nmos"

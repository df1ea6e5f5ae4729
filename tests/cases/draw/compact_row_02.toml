# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_02"
row = [{ name = "m1", w = 0.29, l = 1.225, ng = 1, drain = "VSS", gate = "D", source = "D" }, { name = "m2", w = 1.0, l = 0.96, ng = 5, drain = "D", gate = "VSS", source = "B" }, { name = "m3", w = 1.26, l = 1.83, ng = 7, drain = "VSS", gate = "A", source = "A" }, { name = "m4", w = 17.4, l = 1.835, ng = 5, drain = "A", gate = "B", source = "D" }]
dummies = 2
model = "sg13_lv_nmos"

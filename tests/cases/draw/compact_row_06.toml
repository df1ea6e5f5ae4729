# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_06"
row = [{ name = "m1", w = 2.63, l = 1.74, ng = 1, drain = "D", gate = "VSS", source = "C" }, { name = "m2", w = 1.2, l = 0.15, ng = 5, drain = "C", gate = "B", source = "B" }, { name = "m3", w = 7.98, l = 0.36, ng = 7, drain = "D", gate = "D", source = "A" }, { name = "m4", w = 0.75, l = 0.84, ng = 5, drain = "A", gate = "D", source = "D" }]
dummies = 1
model = "sg13_lv_nmos"

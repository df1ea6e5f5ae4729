# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_04"
row = [{ name = "m1", w = 2.16, l = 0.985, ng = 8, drain = "VDD", gate = "D", source = "C" }, { name = "m2", w = 0.78, l = 1.695, ng = 3, drain = "VDD", gate = "D", source = "D" }, { name = "m3", w = 18.48, l = 1.57, ng = 6, drain = "B", gate = "D", source = "D" }]
dummies = 3
model = "sg13_lv_pmos"

# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_05"
row = [{ name = "m1", w = 19.88, l = 1.495, ng = 7, drain = "D", gate = "VDD", source = "A" }, { name = "m2", w = 0.5, l = 1.9, ng = 2, drain = "A", gate = "C", source = "D" }, { name = "m3", w = 23.4, l = 1.23, ng = 5, drain = "D", gate = "A", source = "VDD" }, { name = "m4", w = 13.95, l = 0.895, ng = 5, drain = "D", gate = "C", source = "A" }]
dummies = 1
model = "sg13_lv_pmos"

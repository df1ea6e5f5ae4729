# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_07"
row = [{ name = "m1", w = 2.31, l = 0.95, ng = 1, drain = "B", gate = "D", source = "C" }, { name = "m2", w = 26.22, l = 0.775, ng = 6, drain = "B", gate = "VDD", source = "VDD" }, { name = "m3", w = 1.08, l = 1.05, ng = 6, drain = "C", gate = "C", source = "B" }, { name = "m4", w = 1.04, l = 1.72, ng = 4, drain = "A", gate = "VDD", source = "C" }]
dummies = 1
model = "sg13_lv_pmos"

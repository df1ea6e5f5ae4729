# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_01"
row = [{ name = "m1", w = 2.03, l = 1.235, ng = 7, drain = "D", gate = "VDD", source = "VDD" }, { name = "m2", w = 24.05, l = 0.43, ng = 5, drain = "C", gate = "A", source = "A" }, { name = "m3", w = 5.5, l = 1.295, ng = 5, drain = "D", gate = "VDD", source = "B" }, { name = "m4", w = 28.98, l = 1.335, ng = 6, drain = "VDD", gate = "C", source = "VDD" }]
dummies = 3
model = "sg13_lv_pmos"

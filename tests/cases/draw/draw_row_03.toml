# MosRow set that the constructor accepted in a random draw, seed 20261225
primitive = "MosRow"
seed = 20261225
expect = "clean"

[parameters]
name = "draw_row_03"
row = [{ name = "m1", w = 7.96, l = 0.46, ng = 2, drain = "C", gate = "D", source = "C" }, { name = "m2", w = 1.0, l = 1.965, ng = 5, drain = "VDD", gate = "C", source = "VDD" }]
dummies = 0
model = "sg13_lv_pmos"

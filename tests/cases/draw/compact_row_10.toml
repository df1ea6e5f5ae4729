# MosRow set that the constructor accepted in a random draw, seed 20261232
primitive = "MosRow"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_row_10"
row = [{ name = "m1", w = 19.32, l = 0.99, ng = 4, drain = "VDD", gate = "D", source = "C" }]
dummies = 1
model = "sg13_lv_pmos"

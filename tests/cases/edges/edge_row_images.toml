# MosRow whose two outer devices carry drains that are each other's mirror image, so they share a track level
primitive = "MosRow"
expect = "clean"

[parameters]
name = "edge_row_images"
row = [{ name = "left", w = 0.15, l = 0.13, ng = 1, drain = "A", gate = "G", source = "S" }, { name = "middle", w = 0.3, l = 0.13, ng = 2, drain = "S", gate = "G", source = "VSS" }, { name = "right", w = 0.15, l = 0.13, ng = 1, drain = "B", gate = "G", source = "S" }]
dummies = 1
model = "sg13_lv_pmos"

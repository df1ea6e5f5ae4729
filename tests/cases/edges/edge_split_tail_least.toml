# MosRow at the least sizes in the form of the latch's split tail: two devices on one set of nets, so its nets are
# their own mirror images and take their straps on the axis
primitive = "MosRow"
expect = "clean"

[parameters]
name = "edge_split_tail_least"
row = [{ name = "tail_left", w = 0.15, l = 0.13, ng = 1, drain = "TAIL", gate = "CLK", source = "VSS" }, { name = "tail_right", w = 0.15, l = 0.13, ng = 1, drain = "TAIL", gate = "CLK", source = "VSS" }]
dummies = 0

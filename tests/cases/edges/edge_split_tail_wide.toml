# MosRow in the form of the latch's split tail with many wide fingers and the most dummies
primitive = "MosRow"
expect = "clean"

[parameters]
name = "edge_split_tail_wide"
row = [{ name = "tail_left", w = 40.0, l = 0.13, ng = 20, drain = "TAIL", gate = "CLK", source = "VSS" }, { name = "tail_right", w = 40.0, l = 0.13, ng = 20, drain = "TAIL", gate = "CLK", source = "VSS" }]
dummies = 4

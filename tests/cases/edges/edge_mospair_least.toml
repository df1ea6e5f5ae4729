# MosPair at the least width and length, no dummies
primitive = "MosPair"
expect = "clean"

[parameters]
name = "edge_mospair_least"
w = 0.15
l = 0.13
ng = 1
units = 2
dummies = 0
pattern = "ABBA"

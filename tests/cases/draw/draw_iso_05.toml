# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# I: an isolation ring hole under 1.4 um, which its own NWell and nBuLay close
primitive = "IsolationRing"
seed = 20261226
causes = "I"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_iso_05"
inner = [-2.305, 3.43, -1.0, 36.105]
width = 0.7
pitch = 0.66
net = "VDD"

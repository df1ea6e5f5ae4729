# HbtPair set that the constructor accepted in a random draw, seed 20261226
# A: HbtPair with tie=False states a VSS port that nothing draws, so the cell does not build
primitive = "HbtPair"
seed = 20261226
causes = "A"
expect = "refused"
refused = "tie"

[parameters]
name = "draw_hbt_15"
units = 6
pattern = "BABA/BAAB/ABAB"
le = 0.9
tie = false

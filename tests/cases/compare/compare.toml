# Merged against unmerged extraction of the drawn group
base = "tests/cases/compare/base.toml"
corner = "tt"
tolerance = 0.1
benches = ["program", "offset", "powerup"]

# Means over fixed-seed mismatch samples. The draws differ between the two netlists, because
# the kit draws once for each instance, so these means agree only to their sampling error.
[sampled.powerup]
samples = 50
figures = ["ones"]

# Magnitudes below these count as these, in the units that the benches print, so that a
# figure near zero is held to a tenth of its floor
[floors]
offset_mv = 0.2
cell0_mv = 0.2
cell1_mv = 0.2
cell2_mv = 0.2
cell3_mv = 0.2
split_mv = 0.2

# Figures that differ and stay listed. The fraction of ones over 50 samples measures the two
# netlists' different mismatch draws more than the netlists: at a split near 0.5 its standard
# error is about 0.035 on each side, so a tenth of it is about two standard errors of the
# difference.
[misses]
"powerup.mean_ones" = "different mismatch draws on the two netlists: 0.555 merged against 0.420 unmerged at tt on the tiling drawing"

# Well taps: cideq_tap at both row ends and at most TAP_DISTANCE apart, so every
# N+ / P+ Activ is well inside the 20 um latch-up reach (LU.a, LU.b).
cut_rows
tapcell -distance $::env(CIDEQ_TAP_DISTANCE) -tapcell_master cideq_tap

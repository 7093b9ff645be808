# tap_1 closes both ends of every row and repeats between them in a checkerboard.
#
# Every rail between two rows gets ties from both rows, tap_distance apart, and the outer rails get
# ties of their own row at the same spacing. A device is at most 1.40 um (PMOS) or 1.04 um (NMOS)
# from the rail's ties across the row, so LU.a and LU.b (20 um) allow tie centres up to
# 2 * sqrt(20^2 - 1.40^2) + 0.74 = 40.6 um apart along a rail. 36 um leaves room for the taps'
# snap to the site grid, and hatch_sizer.ties measures the placed block.
set tap_distance 36.0

tapcell -distance $tap_distance -tapcell_master tap_1 -endcap_master tap_1

# a written space case: wn_a reaches two fingers, wp_a follows no one, l_b from a list
[width.wn_a]
least = 0.30
greatest = 1.00
step = 0.01
fingers = 2

[width.wp_a]
least = 0.30
greatest = 1.07
step = 0.01
neighbours = ["wn_b"]

[width.wn_b]
least = 0.30
greatest = 0.70
step = 0.01

[length.l_b]
lengths = [0.13, 0.26]

[ties]

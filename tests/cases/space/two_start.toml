wn_a = 0.40
wp_a = 0.60
wn_b = 0.40
l_b = 0.13

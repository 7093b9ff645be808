wn = 0.40
wp = 0.60

# first start vector of acssff_1 (cells/acssff_1/start.toml at commit 1b979d4)
wn_in = 0.30
wp_in = 0.45
wp_write = 0.50
wn_master = 0.30
wp_master = 0.45
wn_ac = 0.30
wp_ac = 0.30
l_ac = 0.26
wn_transfer = 0.30
wn_slave = 0.30
wp_slave = 0.30
l_slave = 0.13
wn_out = 0.42
wp_out = 0.64

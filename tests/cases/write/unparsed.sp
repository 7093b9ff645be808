resistor divider that prints a word where a figure belongs
vsup top 0 1.2
rtop top tap 1k
rbottom tap 0 1k

.control
op
echo "tap_v = half"
.endc
.end

resistor divider that prints its tap voltage
vsup top 0 1.2
rtop top tap 1k
rbottom tap 0 1k

.control
op
let half = v(tap)
echo "tap_v = $&half"
.endc
.end

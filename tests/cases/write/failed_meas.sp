resistor divider read after the end of its transient
vsup top 0 1.2
rtop top tap 1k
rbottom tap 0 1k

.control
tran 1n 10n
meas tran late find v(tap) at=20n > /dev/null
echo "tap_v = $&late"
.endc
.end

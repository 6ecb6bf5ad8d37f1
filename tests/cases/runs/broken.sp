Deck that refers to a vector it never made

VA A 0 1
RA A 0 1k

.control
op
let low_ua = 1e6 * i(VNOWHERE)
echo "low_ua = $&low_ua"
echo "high_ua = 1"
.endc
.end

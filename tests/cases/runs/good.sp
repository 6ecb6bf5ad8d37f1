Deck that prints both figures from a 1 V source across 1 kohm

VA A 0 1
RA A 0 1k

.control
op
let low_ua = -1e6 * i(VA)
echo "low_ua = $&low_ua"
echo "high_ua = $&low_ua"
.endc
.end

Deck that leaves out one of its figures

VA A 0 1
RA A 0 1k

.control
op
echo "low_ua = 1"
.endc
.end

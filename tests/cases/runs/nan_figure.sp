Deck that prints a figure as nan

VA A 0 1
RA A 0 1k

.control
op
echo "low_ua = nan"
echo "high_ua = 1"
.endc
.end

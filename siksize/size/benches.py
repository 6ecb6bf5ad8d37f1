"""Benches of the sizing runs"""

import re

# Benches of each cell, and the deck that finds a latch sample's input offset
BENCHES = {
    "decision": "benches/sense_latch_decision.sp",
    "power": "benches/sense_latch_power.sp",
    "delay": "benches/level_shifter_delay.sp",
    "static": "benches/level_shifter_static.sp",
}
OFFSET_DECK = "benches/sense_latch_offset.sp"


def slug(condition):
    return re.sub(r"[^A-Za-z0-9_.=-]+", "_", condition.where).replace("=", "")

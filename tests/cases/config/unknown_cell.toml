variant = "trial"
sizing = "designs/encoder-5v/sizing.toml"
cells = ["sense_latch", "sense_lach"]

variant = "trial"
sizing = "designs/encoder-5v/sizing.toml"

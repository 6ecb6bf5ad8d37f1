# a limits file cut off inside a table
kind = "analog"
[[corner]
name = "tt"

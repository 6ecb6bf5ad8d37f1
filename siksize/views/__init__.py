"""LEF, Verilog and datasheet"""

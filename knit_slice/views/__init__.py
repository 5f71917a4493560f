"""Views stage: GDS, CDL, LEF and Verilog writers and the cell build"""

"""Characterisation of the drawn cells: measurements, Liberty and Verilog."""

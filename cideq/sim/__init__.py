"""Post-layout simulation of divider cells: Magic extraction, ngspice benches, Verilog models."""

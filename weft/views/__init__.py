"""Views written from the cell descriptions and the drawn layout: LEF and Verilog."""

"""Views written from a cell: LEF (lef.py), Verilog model with specify (verilog.py); Liberty
comes from characterisation (fimora/char), the datasheet from the Liberty."""

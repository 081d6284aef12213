"""Verilog-A model of oveldo, its fit from block benches and its benches."""

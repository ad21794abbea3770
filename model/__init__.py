"""The real-number model of pacsi, its fit and its Verilator runs."""

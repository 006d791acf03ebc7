"""Characterization on Magic-extracted netlists with ngspice: logic checks against the Verilog
model, Liberty tables (delay, transition, capacitance, energy, leakage)."""

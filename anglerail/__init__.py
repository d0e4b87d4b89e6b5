"""Measurement and trim code shared by the ngspice benches and the tester."""

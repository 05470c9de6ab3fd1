"""quotaref measurement scripts run by the benches on ngspice output (see meas/settle.py)."""

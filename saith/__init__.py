"""SAITH thermal-shutdown macro: the project's Python code (trip measurement, bench drivers, netlist tools)."""

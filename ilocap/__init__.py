"""Ilocap capacitance-to-digital converter: decimator and behavioural loop."""

"""Equation-based sizing of CMOS traveling wave power amplifiers."""

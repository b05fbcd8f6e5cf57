"""Measurements of the TIA testbenches and the reports made from them."""

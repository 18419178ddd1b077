"""Gaurel real-number model, its runner and the linear loop response."""

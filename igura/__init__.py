"""Igura receiver lane: bench stimulus, measurements and the lane bench."""

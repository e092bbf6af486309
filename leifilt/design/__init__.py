"""The ladder design: its exact charge equations, frequency response and noise."""

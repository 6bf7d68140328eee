"""Bang-bang PLL: measurements, simulation runs and the loop model"""

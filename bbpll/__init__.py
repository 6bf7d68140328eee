"""3.2 GHz bang-bang PLL: measurement, simulation helpers and phase-domain model."""

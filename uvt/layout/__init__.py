"""Layout generation: column planning from placement intent, the grid router, cell assembly."""

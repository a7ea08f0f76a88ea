"""ISELDA: measurement code of the 8-bit voltage-output DAC macro (product code, with tests in tests/)."""

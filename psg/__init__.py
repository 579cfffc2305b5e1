"""PrescalerSliceGenerator: CML slices and dual-modulus prescalers for IHP SG13G2."""

"""Second-order input-feedforward delta-sigma modulator on IHP SG13G2."""

"""rolvo: 1.2 V, 10 mA linear regulator on IHP SG13G2."""

"""kainic VCO: measurements, calibration rule and model."""

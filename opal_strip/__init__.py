"""opal-strip channel: measurements, sizing tables and noise model."""

"""What the benches' post scripts and our reports read from a run: printed figures, waveforms and sweeps."""

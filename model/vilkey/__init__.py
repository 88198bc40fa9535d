"""vilkey Python side: waveform readout, the bit model and the production procedure."""

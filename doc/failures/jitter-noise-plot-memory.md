# Noise deck memory with every device's densities

With a summary at every frequency point, each .noise run keeps 6768 vectors (every noise generator of the 451 devices) in its two plots. The first run of the per-device deck held 1.76 GB after three of the 24 samples and would have needed about 14 GB, more than three runs at once can have on this machine.

Fix. Every plot is dropped with `destroy all` once its densities are written, so the next run's spectra are noise1 again, and the deck stays under 0.2 GB.

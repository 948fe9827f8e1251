"""lo_synth's model: the MASH twin (mash111), the L-band channel table (channels), the measured blocks' schema
(blocks), and the edge-by-edge loop with its plant, linear loop, noise, step response and rows (see
model/README.md)."""

"""lo_synth models: the MASH twin (mash111), the L-band channel table (channels)."""

"""dubcol: raw reading, measures and plots of the self-trimming ReRAM column read-out."""

# Kit: long, narrow devices fail their parameter check at ss

- Seen: "timestep too small" in the transient operating point at ss only (comparator bench).
- Cause: nfet_01v8 and pfet_01v8 at W = 0.42 to 0.55 um with L = 8 to 20 um fall in a model bin whose
  parameters fail the BSIM check at ss (Pclm < 0).
- Fix: W = 0.6 um for the long bias devices; other long devices keep out of that range.

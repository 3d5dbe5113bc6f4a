# Core: the trim DAC loaded the first stage's output node

- Seen: trim code 15 cost 2.1 dB of loop gain and code 31 cost 3.6 dB (ss_hot, OUT at 1.32 V).
- Cause: the switched-on unit cells hung on the high-impedance node through switches in triode.
- Fix: one common low-Vt NMOS cascode between the DAC's summing node and the polarity switches:
  73.7 dB at code 15, 72.8 dB at code +-31.

# Ladder regulator: offset of its mirror load

- Seen: the review of the changed plan ran 200 mismatch samples of the regulator at three
  corners: 2.2 to 2.5 mV sigma of offset between T15 and the replica string, which lands on T15
  whole (0.053 LSB sigma at the smallest LSB).
- Cause: the OTA's low-Vt PMOS mirror load was 2/2 um; its mismatch, times gm_p / gm_n, dominated
  the 160 um^2 NMOS pair's 0.38 mV.
- Fix: loads 6/6 um (36 um^2; 0.8 to 0.9 mV sigma in the review's runs). The larger load's gate
  capacitance cost the loop 8 deg (58 deg at ff_cold), so the Miller capacitor went from 2 to 3 pF:
  66 to 70 deg over the five corners (ladder bench).

# Core: the cascode bias drop followed the resistor sheet

- Seen: core_headroom at two crossings the corners miss, resistors high: 8.5 mV at ff, 1.98 V,
  85 C and -28.3 mV at fs, 1.62 V, 85 C (headroom bench, extracted core); 1.7 mV at fs, 1.62 V,
  85 C with typical resistors.
- Cause: the cascode gate sat 5 uA x R_B below the mirror's replica, so the drop moved with the
  sheet (+14 % at res high) while the window it splits is set by the PMOS. At fs, 1.62 V, 85 C the
  window itself, Vsg - Vdsat(mirror) - Vdsat(cascode), was 132 mV: 50 mV on each side needed a
  drop within 214 to 223 mV there, and 211 to 263 mV at ff, 85 C.
- Attempts (headroom bench on the schematic core at the five corners and nine crossings, what-if
  decks not kept):
  - mirror L = 4 um: 75 mV more window at fs, but P4 falls against N2 (MPC4 -73 mV at ss_hot),
    N1 against the NMOS cascodes, and VBPC runs out of room at ss_cold (1.62 V, Vsg 1.17 V);
  - drop as half the Vsg of a low-Vt PMOS diode stacked under the replica: no room at ss_cold;
  - drop = k Vsg / R_S x R_B with the replica carrying that current: the replica's current
    density then moved with Vsg and the sheet, 80 mV of error at fs;
  - the same with the replica on its own 5 uA and the drop current in and out of R_B through a
    pair of mirrors: sheet-free (fs with resistors high and typical agree within 1 mV), but the
    loop's pass device stacked on MR1's Vsg left MR0 in triode at ss_cold (-99 mV).
- Fix: the last scheme with the pass device MR2 in a well of its own on its source (no body
  effect: DR 0.1 V higher) and MR1 at W/L = 2, whose Vsg in strong inversion moves least between
  ss, 85 C and ff, 85 C, the corners that bound the drop; R_B = 0.4 R_S (6 and 15 units of R_B's
  old segment), mirror L = 2.5 um (22 mV more window at fs). Extracted core: least headroom 51.7
  mV at fs, 1.62 V, 85 C (both resistor corners), 71.5 mV at ss_hot, 64.6 to 154.8 mV elsewhere.
- Left: 1.7 mV over the 50 mV row at fs, 1.62 V, 85 C, set by the window, not by the split.

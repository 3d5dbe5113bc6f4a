# Core: the PMOS cascode bias did not track the mirror

- Seen: at ff_hot the diode-side cascode MPC3 had 0.145 V across it against 0.241 V of Vdsat (95
  mV into triode), the offset before trim was 0.63 mV there against 0.02 to 0.22 mV at the other
  corners (headroom and trim benches).
- Cause: the cascode gate was one weak low-Vt diode below VDD, which does not follow the mirror.
  Worse, the mirror and its cascode share the mirror's Vsg: the window Vsg - Vdsat(mirror) -
  Vdsat(cascode) was only 56 mV at ff_hot, where the low-Vt PMOS threshold falls to 0.25 V, so no
  bias could give both devices 50 mV.
- Fix, window: mirror W/L 6/1.5 to 4/2 um (Vsg - Vdsat 40 mV larger at ff_hot) and cascodes 10/1
  to 40/0.75 um (Vdsat 0.11 V instead of 0.24 V): the window is 175 mV at ff_hot.
- Fix, bias: the cascode gate sits 5 uA x 51 kOhm below a diode-connected replica of the mirror at
  its current density. Least headroom over Vdsat of the mirror and cascodes: 135 mV (tt), 159
  (ss_cold), 150 (ss_hot), 108 (ff_cold), 87 (ff_hot). The whole core: 86.6 to 138.5 mV
  (core_headroom row). Offset before trim at ff_hot: -0.35 mV in unity gain (trim bench).
- Attempts not kept: a replica with a triode device under the cascode replica held the mirror at
  40 to 95 mV over Vdsat at every corner, which left its output resistance low at ss_hot (loop
  gain 72.0 dB); mirrors of 8/3 and 10/4 um gave a wider window but cost 8 deg of no-row margin at
  ff_hot (mirror pole); cascodes of 60/1 um gave 74.0 dB but 51.8 deg.
- Side effect: the wider cascodes cost 2.6 deg of no-row margin at ff_hot. Cc went from 13 x 13 to
  14 x 14 um and the nulling resistor from 6 to 6.9 kOhm: 62.9 deg at ff_hot, 61.5 deg with 240 fF
  more on OUT (the N-type comparators' inputs 50 % larger); settling 132 ns at ss_hot.
- Sensitivity: the drop I*R follows the resistor corner, which the corners tie to the MOS corner
  (high at ss, low at ff). A resistor 15 % high with fast MOS would leave the diode-side cascode
  about 40 mV less at ff_hot.
- Since: the drawn R_B (five segments, each with its heads) and the drawn mirror units (2/2 um,
  another model bin than 4/2) left MPC3 at 51.5 mV at ff_hot on the extracted core; see "Core: the
  PMOS cascode bias on the extracted netlist".

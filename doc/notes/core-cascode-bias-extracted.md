# Core: the PMOS cascode bias on the extracted netlist

- Seen: at ff_hot the diode-side cascode MPC3 had 51.5 mV over Vdsat on the extracted core
  against 86.7 mV on the schematic (headroom bench, 15 rows on; build/dev/hr/x and build/dev/hr/s).
  Every other corner had 88 mV or more. The op of both netlists (build/dev/hr/op) put VBPR at
  1.2115 V in both, but VBPC 17 mV lower and N1 20 mV higher on the extracted core: P3 - N1 was
  0.167 V against 0.201 V.
- Cause, R_B: the schematic had one 0.35 x 55 um res_high_po; the layout draws five 11 um
  segments in series, and each segment has its own head resistance and its 0.25 um of extra
  length in the model. I*R was 272.5 mV drawn against 255.2 mV in the schematic.
- Cause, mirror: the schematic had MP3 and MP4 as single 4/2 um devices; the layout draws two 2/2
  um units a side, the same unit as the replica MB6. W = 4 falls in another model bin than W = 2
  (pfet_01v8_lvt bins of 3-5 and 1-3 um), with 14.5 mV more |Vt| at ff_hot (0.225 against 0.211
  V). So the schematic's mirror took 14 mV more Vsg than its replica, and the drawn one does not.
  Also, the tail is drawn as two 13 um fingers (two MB2 units), and one 26 um device carries 2.5 %
  less: 0.25 uA less in the PMOS load on the extracted core, N1 6.5 mV higher still.
- Fix, schematic: R_B as the five segments that are drawn; MP3, MP4 as two 2/2 units each; MT as
  two 13/1 units. Fix, both views: the segments 11 to 9.75 um (layout/dubcol_core.py, key rb), which
  puts P3 in the middle of the window at ff_hot. The drawn window is 23 mV smaller than the
  schematic showed, so each side now has about 76 mV there, not 87.
- Result: SIGNOFF PASS of signoff/dubcol_core.toml (build/dev/hr/signoff); the extracted core
  (build/dev/hr/x3) and the schematic (build/dev/hr/s3 for headroom, build/dev/hr/s3ls for loop and
  settle):

| corner | headroom, extracted | headroom, schematic | no-row margin, extracted | all-rows margin, extracted | settling, extracted | loop gain, extracted |
|---|---|---|---|---|---|---|
| tt | 119.0 mV | 118.3 mV | 71.5 deg | 108.5 deg | 101.7 ns | 79.4 dB |
| ss_cold | 139.3 | 138.7 | 74.8 | 115.0 | 122.8 | 78.5 |
| ss_hot | 111.1 | 110.0 | 76.8 | 109.6 | 138.9 | 75.1 |
| ff_cold | 95.0 | 94.4 | 63.0 | 102.7 | 74.3 | 80.1 |
| ff_hot | 75.3 | 76.1 | 60.0 | 99.3 | 84.5 | 77.9 |

- At ff_hot MPC3 has 75.3 mV and MP3 76.7 mV extracted (76.1 and 76.1 on the schematic). The least
  device is now MP3 at tt and ff_cold, MPC4 or the DAC cascode at ss_hot. Before the fix the
  extracted figures were 132.2, 143.9, 88.4, 110.5, 51.5 mV of headroom, 60.1 deg at ff_hot with no
  row and 138.9 ns at ss_hot (build/dev/core/final_x); the loop gain lost 0.1 to 0.7 dB.
- Schematic, loop and settle (build/dev/hr/s3ls): no-row margin 77.2, 79.7, 81.6, 68.1, 65.0 deg;
  settling 95.9, 116.0, 131.5, 69.9, 79.6 ns.

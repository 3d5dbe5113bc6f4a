# Layout: diffusions too far from a tap

- Seen: Magic's full rules flagged LU.2 (N-diff farther than 15 um from a P-tap) in the sink and
  bias groups and LU.3 (P-diff from an N-tap) in the pair and load group; the KLayout deck was clean.
- Cause: a guard ring around a whole group; with two rows of W = 20 um sinks and their track banks,
  the middle of a group lay more than 15 um from the ring.
- Fix: a tap strip with metal across each group between its rows, and one in li alone under every
  row, which the met1 stubs of the row's sources and drains cross.

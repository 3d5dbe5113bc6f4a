# Layout: a device cell took a kit macro's place

- Seen: the generated PMOS of the trim inverters came back from Magic with five subcells.
- Cause: Magic's search path holds the kit's SRAM macros, and a cell named `pinv` exists there:
  `load pinv` opened that cell, and the generator placed the device inside it.
- Fix: every generated cell is named `dubcol_gen_KEY`; the drawing script stops when a device file
  holds other than one device cell.

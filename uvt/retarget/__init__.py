"""Milestone 2, the retargeter: read a cell back from its layout and rebuild it on another row
template.

Reading (this package so far): `recognize` finds the transistors of a cell GDS with their kit
model, W, L, position and terminal nets (klayout.db LayoutToNetlist on the kit's layers);
`devmap` names each of them after the hand-written schematic (klayout.db NetlistComparer);
`intent` turns the named devices back into placement intent in library.yaml's form (slots,
breaks, taps, matched sets); `reader.read_cell` runs the three. The reader works on any
2.72 um cell drawn on the kit's layers, by our generator or by hand.
"""


class RetargetError(ValueError):
    """A layout or schematic the reader cannot use: the message names the file and the device
    or net."""

# Robustness sweeps of the domino cells (`make robust`)

`python3 -m uvt.robust` (sweep table `uvt/characterize/robust.yaml`, benches
`uvt/characterize/robust.py`, report `uvt/characterize/robust_report.py`) generates every sweep
point as a layout variant of the library cell (keeper L and fingers, or diode/mirror finger
counts, from `uvt/cells/domino.py`; the placement intent gains the extra finger slots), signs it
off (both DRC decks, LVS), extracts it with parasitics and measures it at tt, ss and ffhot
(ff, 110 C, 1.95 V: the worst-leakage corner, only for these sweeps), one ngspice session per
point and corner, one process per session:

- delay IN0 -> OUT (50 %-50 %), IN0 slew 0.1 ns, other inputs low, load 4 x INV_1 (extracted)
  plus 2 fF;
- unity noise gain by bisection inside the session (12 halvings of [0, VDD], bracket < 0.5 mV)
  for a pulse one FO4 delay wide (measured per corner: 113 / 167 / 96 ps, reports/robust.md)
  and a quasi-DC 2 ns pulse; censored when a VDD pulse does not bring OUT to 0.99 VDD;
- energy per cycle with IN0 switching each evaluation, leakage with the node held, and a 20 ns
  hold check.

## Outputs

`reports/robust/<corner>.csv`, `reports/robust/ung_delay_or{8,16}_<corner>.png` and
`reports/robust.md` (tables, the iso-delay comparison at the DFD minimum-delay point against
Table 1, section 4, of the DFD paper, "Diode-footed domino: a leakage-tolerant high fan-in dynamic
circuit design style", DFD from OR8 to OR16, and the measured reason DFD is slow here). The
report names the run that made its figures under its title.

## The test

The test command re-measures the library point of each style at each corner (delay and both
bisections in one session) and compares with the committed CSV: delay within 2 %, each UNG
within 10 mV, censored against censored. A bisection is bounded by its count of transients, not
by seconds: 1 run at VDD plus 12 halvings = 13 transients. No pass/fail depends on seconds; the
tool timeouts only guard against a hung tool and sit above CI's 120 minutes.

# An unmet row with no issue and no reason: refused.
- id: incrementer
  milestone: 3
  kind: block
  figure: 16-bit incrementer in the dense rows
  target: placed, routed, signed off, timed
  measured: not built
  issue: null

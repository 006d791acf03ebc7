# An unmet row of an unknown kind: refused.
- id: dense-tap
  milestone: 2
  kind: wish
  figure: uvt238 tap cell
  target: both DRC decks 0, LVS unique
  measured: not built
  issue: 14

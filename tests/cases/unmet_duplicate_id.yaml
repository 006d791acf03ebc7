# Two unmet rows with one id: refused.
- id: dense-tap
  milestone: 2
  kind: cell
  figure: uvt238 tap cell
  target: both DRC decks 0, LVS unique
  measured: not built
  issue: 14
- id: dense-tap
  milestone: 2
  kind: cell
  figure: uvt238 tie cell
  target: both DRC decks 0, LVS unique
  measured: not built
  issue: 14

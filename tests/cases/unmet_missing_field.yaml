# An unmet row without its target: refused, naming the file, the row and the field.
- id: dense-tap
  milestone: 2
  kind: cell
  figure: uvt238 tap cell
  measured: not built
  issue: 14

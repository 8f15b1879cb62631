# Three groups on one shelf: gb beside ga, gc beside gb (their metal4 wires run over ga/gb).
cell: shelf3
groups:
  - name: ga
    ring: vss
    rows:
      - [dummy, XA, dummy]
  - name: gb
    ring: vss
    beside: ga
    rows:
      - [dummy, XB, dummy]
  - name: gc
    ring: vss
    beside: gb
    rows:
      - [dummy, XC, dummy]
  - name: cap           # a shelf of its own above
    rows:
      - [XCC]

# Placement of the 5-transistor OTA fixture. Rows are listed bottom to top; each entry is a
# unit of a netlist device (the device's fingers are split evenly over its entries), or
# "dummy" (a one-finger copy of its neighbour with every terminal on the ring net).
cell: ota5t
groups:
  - name: mirror
    ring: vss
    rows:
      - [dummy, M3, M4, M4, M3, dummy]
  - name: pair          # 2x2 common centroid, ABBA over BAAB
    ring: vdd
    rows:
      - [dummy, M1, M2, M2, M1, dummy]
      - [dummy, M2, M1, M1, M2, dummy]
  - name: tail
    ring: vdd
    rows:
      - [M5, M5]

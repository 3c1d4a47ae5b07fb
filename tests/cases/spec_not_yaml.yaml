# the first corner's flow mapping is never closed
design: column16
rows: 16
corners:
  - {name: tt, process: tt, vdd: 1.80 V, temp: 27 C, passives: nominal
  - {name: ss, process: ss, vdd: 1.62 V, temp: 125 C, passives: high}
biases:
  default: {vcl_tap: 0.9}

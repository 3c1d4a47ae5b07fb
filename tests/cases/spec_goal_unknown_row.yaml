# the goal divides by a row the table does not have
design: column16
rows: 16
corners:
  - {name: tt, process: tt, vdd: 1.80 V, temp: 27 C, passives: nominal}
  - {name: ss, process: ss, vdd: 1.62 V, temp: 125 C, passives: high}
biases:
  default: {vcl_tap: 0.9}
timing:
  cycle: 10 ns
  word_line: {rise: 1.00 ns, fall: 2.00 ns, tolerance: 50 ps}
  pre_b: {rise: 0.80 ns, fall: 4.00 ns, tolerance: 50 ps}
  sae: {rise: 1.80 ns, fall: 4.00 ns, tolerance: 50 ps}
  cmp_en: {rise: 1.95 ns, fall: 3.00 ns, tolerance: 50 ps}
rail:
  thevenin: 7 kOhm
  decoupling: 2 pF
specs:
  - {name: bl_diff, figure: read.bl_diff_mv, min: 0 mV, stretch: true}
goals:
  - {figure: sense_margin, value: "spec.bl_diff / (6 * spec.sense_offset)", min: 1}

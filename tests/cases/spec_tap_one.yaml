# the default bias puts VCL at VDD
design: column16
rows: 16
corners:
  - {name: tt, process: tt, vdd: 1.80 V, temp: 27 C, passives: nominal}
  - {name: ss, process: ss, vdd: 1.62 V, temp: 125 C, passives: high}
biases:
  default: {vcl_tap: 1}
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
  - {name: read_snm, figure: snm.read_snm_mv, min: 150 mV}
goals: []

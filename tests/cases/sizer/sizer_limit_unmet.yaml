# Sizer case: no point of the read bounds meets rsense_normal
name: sizer_limit_unmet
kit: ihp-sg13g2
rows: 2
columns: 2

supplies:
  vdd: 1.2
  vio: 3.3

link:
  device: rsil
  width_um: 0.5
  intact_ohm: {min: 50, max: 200}

program_current_ma: 10
read_device: sg13_lv_nmos

corners:
  - {name: tt, process: tt, vdd: 1.2, temp: 25, vio: 3.3}
  - {name: slow, process: ss, vdd: 1.08, temp: 125, res: wcs, cap: wcs, vio: 2.97}

# Read rows at slow only, so that each trial runs one corner
limits:
  - {name: rsense_normal, figure: read.rsense_normal_ohm, max: 300, unit: ohm, corners: [slow]}
  - {name: rsense_ratio, figure: read.rsense_ratio, min: 2.0, corners: [slow]}
  - {name: read_link_current, figure: read.peak_link_current_ua, max: 200, unit: uA, corners: [slow]}
  - {name: sense_margin, figure: sense.offset_per_dv, max: 0.1666, samples: 50, statistic: sigma, corners: [slow]}
  - {name: pattern, figure: pattern.bit_errors, max: 0, corners: [slow]}

sizer:
  bounds:
    program_nmos_w_um: {min: 20, max: 160}
    pd_pmos_w_um: {min: 50, max: 400}
    wwl_pmos_w_um: {min: 1.2, max: 80}
    wwl_nmos_w_um: {min: 1.2, max: 40}
    read_nmos_w_um: {min: 0.6, max: 8}
    normal_load_w_um: {min: 0.6, max: 8}
    normal_load_l_um: {min: 0.13, max: 2}
    test_load_w_um: {min: 0.6, max: 8}
    test_load_l_um: {min: 0.5, max: 8}
    sense_w_um: {min: 0.6, max: 16}
    sense_l_um: {min: 0.13, max: 1}
    sense_tail_w_um: {min: 0.6, max: 8}
    latch_pmos_w_um: {min: 0.6, max: 4}
    latch_nmos_w_um: {min: 0.6, max: 4}
    read_timer_taps: {min: 2, max: 16}
  guard_band:
    rsense_normal: 0.1
    rsense_ratio: 0.1
    read_link_current: 0.1
    sense_margin: 0.1
    pattern: 0

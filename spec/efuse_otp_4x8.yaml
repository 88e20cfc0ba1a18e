# efuse_otp 4x8 specification
name: efuse_otp_4x8
kit: ihp-sg13g2
rows: 4
columns: 8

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
  - {name: fast, process: ff, vdd: 1.32, temp: -40, res: bcs, cap: bcs, vio: 3.63}
  - {name: shift, process: sf, vdd: 1.08, temp: -40, res: wcs, cap: wcs, vio: 3.63}

limits:
  # Binding rows
  - {name: rsense_normal, figure: read.rsense_normal_ohm, max: 2000, unit: ohm, corners: [tt, slow, fast]}
  - {name: rsense_ratio, figure: read.rsense_ratio, min: 2.0, corners: [tt, slow, fast]}
  - {name: rd_to_dout, figure: access.rd_to_dout_ns, max: 50, unit: ns, corners: [tt, slow, fast]}
  - {name: read_link_current, figure: read.peak_link_current_ua, max: 200, unit: uA, corners: [tt, slow, fast]}
  - {name: program_current, figure: program.link_current_ma, min: 10, unit: mA}
  - {name: sense_margin, figure: sense.offset_per_dv, max: 0.1666, samples: 50, statistic: sigma, corners: [tt, slow, fast]}
  - {name: pattern, figure: pattern.bit_errors, max: 0, corners: [tt, slow, fast]}
  - {name: pattern_coverage, figure: pattern.coverage, min: 1.0, corners: [tt, slow, fast]}
  - {name: recovery, figure: recovery.bit_errors, max: 0}
  - {name: mode_bias, figure: modes.bias_errors, max: 0}
  - {name: mode_coverage, figure: modes.coverage, min: 1.0}

  # Stretch rows
  - {name: area, figure: $top.area_um2, max: 30000, unit: um2, stretch: true}
  - {name: unselected_link_current, figure: program.unselected_link_current_ua, max: 1, unit: uA, stretch: true}
  - {name: thin_oxide_stress, figure: program.lv_stress_v, max: 1.32, unit: V, stretch: true}
  - {name: powerup_link_current, figure: powerup.link_current_ua, max: 1, unit: uA, stretch: true}

sizer:
  bounds:
    # Program path
    program_nmos_w_um: {min: 20, max: 160}
    pd_pmos_w_um: {min: 50, max: 400}
    wwl_pmos_w_um: {min: 1.2, max: 80}
    wwl_nmos_w_um: {min: 1.2, max: 40}

    # Read path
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

  # Each fraction moves the sizer's aim inside its row's limit, so 0.1 on a 2000 ohm max aims at 1800 ohm.
  guard_band:
    rsense_normal: 0.1
    rsense_ratio: 0.1
    rd_to_dout: 0.1
    read_link_current: 0.1
    program_current: 0.1
    sense_margin: 0.1
    pattern: 0
    pattern_coverage: 0
    recovery: 0
    mode_bias: 0
    mode_coverage: 0

# Specification cases
#
# Each case changes spec/efuse_otp_4x8.yaml by replacing old (found exactly once) with new, or takes a file of this
# folder whole, writes it as spec/NAME.yaml in a fresh folder (NAME is efuse_otp_4x8 unless the case gives as) and
# runs python3 -m khufusesizer spec on it. A case with key and reason must exit 2 with one error line that names the
# file, the key and the reason; a case without them must load.

# Missing, wrong and unknown keys
[[case]]
id = "missing_key"
old = "  vio: 3.3\n"
new = ""
key = "supplies.vio"
reason = "is missing"

[[case]]
id = "wrong_type"
old = "rows: 4\n"
new = "rows: four\n"
key = "rows"
reason = "must be a whole number"

[[case]]
id = "unknown_key"
old = "  width_um: 0.5\n"
new = "  width_um: 0.5\n  length_um: 5\n"
key = "link.length_um"
reason = "is not a known key"

[[case]]
id = "duplicate_key"
old = "rows: 4\n"
new = "rows: 4\nrows: 8\n"
key = "line 5, column 1"
reason = "duplicate key 'rows'"

[[case]]
id = "list_as_key"
old = "rows: 4\n"
new = "rows: 4\n[rows, columns]: 4\n"
key = "line 5, column 1"
reason = "a key must be a word, not a list"

[[case]]
id = "number_as_key"
old = "rows: 4\n"
new = "rows: 4\n7: 4\n"
key = "line 5, column 1"
reason = "the key 7 is read as a number, but keys must be words"

[[case]]
id = "list_as_word"
old = "read_device: sg13_lv_nmos"
new = "read_device: [sg13_lv_nmos]"
key = "read_device"
reason = "must be a word, not list"

[[case]]
id = "list_as_corner_name"
old = "min: 10, unit: mA}"
new = "min: 10, unit: mA, corners: [tt, [slow]]}"
key = "limits.program_current.corners[1]"
reason = "is not one of the corners"

# Whole files
[[case]]
id = "absent"
file = "absent.yaml"
key = "absent.yaml"
reason = "cannot be read"

[[case]]
id = "garbled"
file = "garbled.yaml"
key = "line 4"
reason = "is not valid YAML"

[[case]]
id = "empty"
file = "empty.yaml"
key = "the file"
reason = "must be a mapping"

[[case]]
id = "binary"
file = "binary.yaml"
key = "line 1, column 1"
reason = "is not UTF-8 text (byte 0x89"

[[case]]
id = "latin1_comment"
file = "latin1_comment.yaml"
key = "line 1, column 19"
reason = "is not UTF-8 text (byte 0xe9"

[[case]]
id = "name_not_file"
old = "name: efuse_otp_4x8\n"
new = "name: efuse_otp_4x8\n"
as = "efuse_otp_2x2"
key = "name"
reason = "'efuse_otp_4x8' must be the file's name, efuse_otp_2x2"

# Array size
[[case]]
id = "columns_not_power"
old = "columns: 8\n"
new = "columns: 6\n"
key = "columns"
reason = "must be a power of two"

[[case]]
id = "rows_below_two"
old = "rows: 4\n"
new = "rows: 1\n"
key = "rows"
reason = "must be a power of two of at least 2"

[[case]]
id = "rows_two"
old = "rows: 4\n"
new = "rows: 2\n"

[[case]]
id = "rows_at_ceiling"
old = "rows: 4\n"
new = "rows: 32\n"

[[case]]
id = "rows_past_ceiling"
old = "rows: 4\n"
new = "rows: 64\n"
key = "rows"
reason = "64 is above 32, the most that the transistor-level benches carry"

[[case]]
id = "columns_huge"
old = "columns: 8\n"
new = "columns: 1099511627776\n"
key = "columns"
reason = "is above 32"

# Kit
[[case]]
id = "nokit"
old = "kit: ihp-sg13g2\n"
new = "kit: nokit\n"
key = "kit"
reason = "is not installed on this machine"

# Supplies
[[case]]
id = "vio_below_vdd"
old = "  vio: 3.3\n"
new = "  vio: 1.0\n"
key = "supplies.vio"
reason = "1.0 V is below vdd 1.2 V"

[[case]]
id = "vdd_hundred"
old = "  vdd: 1.2\n"
new = "  vdd: 100\n"
key = "supplies.vio"
reason = "3.3 V is below vdd 100 V"

[[case]]
id = "vdd_just_below"
old = "  vdd: 1.2\n"
new = "  vdd: 1.07\n"
key = "supplies.vdd"
reason = "1.07 V is outside 1.08 to 1.65 V, the range of the kit's thin-oxide supply"

[[case]]
id = "vdd_just_above"
old = "  vdd: 1.2\n"
new = "  vdd: 1.66\n"
key = "supplies.vdd"
reason = "1.66 V is outside 1.08 to 1.65 V"

[[case]]
id = "vdd_at_top"
old = "  vdd: 1.2\n"
new = "  vdd: 1.65\n"

[[case]]
id = "vio_just_below"
old = "  vio: 3.3\n"
new = "  vio: 2.96\n"
key = "supplies.vio"
reason = "2.96 V is outside 2.97 to 3.63 V, the range of the kit's thick-oxide supply"

[[case]]
id = "vio_just_above"
old = "  vio: 3.3\n"
new = "  vio: 3.64\n"
key = "supplies.vio"
reason = "3.64 V is outside 2.97 to 3.63 V"

[[case]]
id = "corner_vio_below_vdd"
old = "vdd: 1.08, temp: 125, res: wcs, cap: wcs, vio: 2.97}"
new = "vdd: 1.08, temp: 125, res: wcs, cap: wcs, vio: 1.0}"
key = "corners.slow.vio"
reason = "1.0 V is below vdd 1.08 V"

[[case]]
id = "corner_vdd_high"
old = "process: ff, vdd: 1.32,"
new = "process: ff, vdd: 1.7,"
key = "corners.fast.vdd"
reason = "1.7 V is outside 1.08 to 1.65 V"

[[case]]
id = "supply_scientific"
old = "  vio: 3.3\n"
new = "  vio: 3.3e0\n"

[[case]]
id = "current_scientific"
old = "program_current_ma: 10\n"
new = "program_current_ma: 1e1\n"

# Temperature
[[case]]
id = "temp_absurd"
old = "process: tt, vdd: 1.2, temp: 25,"
new = "process: tt, vdd: 1.2, temp: -300,"
key = "corners.tt.temp"
reason = "-300 C is outside -40 to 125 C, the range of the kit's cell libraries"

[[case]]
id = "temp_just_cold"
old = "process: ff, vdd: 1.32, temp: -40,"
new = "process: ff, vdd: 1.32, temp: -41,"
key = "corners.fast.temp"
reason = "-41 C is outside -40 to 125 C"

[[case]]
id = "temp_just_hot"
old = "process: ss, vdd: 1.08, temp: 125,"
new = "process: ss, vdd: 1.08, temp: 126,"
key = "corners.slow.temp"
reason = "126 C is outside -40 to 125 C"

[[case]]
id = "temp_word"
old = "process: tt, vdd: 1.2, temp: 25,"
new = "process: tt, vdd: 1.2, temp: warm,"
key = "corners.tt.temp"
reason = "must be a number, not str"

# Link
[[case]]
id = "intact_equal"
old = "{min: 50, max: 200}"
new = "{min: 200, max: 200}"

[[case]]
id = "intact_above"
old = "{min: 50, max: 200}"
new = "{min: 201, max: 200}"
key = "link.intact_ohm.min"
reason = "is above max 200"

[[case]]
id = "link_narrow"
old = "width_um: 0.5"
new = "width_um: 0.4"
key = "link.width_um"
reason = "below the least allowed value 0.5"

[[case]]
id = "link_off_grid"
old = "width_um: 0.5"
new = "width_um: 0.5013"
key = "link.width_um"
reason = "0.5013 is off the 0.005 um grid (nearest 0.5 or 0.505 um)"

[[case]]
id = "link_wide"
old = "width_um: 0.5"
new = "width_um: 1000.005"
key = "link.width_um"
reason = "1000.005 is above the kit maximum 1000"

[[case]]
id = "link_nan"
old = "width_um: 0.5"
new = "width_um: .nan"
key = "link.width_um"
reason = "must be a finite number, not nan"

# Read device and sizer bounds
[[case]]
id = "read_device"
old = "read_device: sg13_lv_nmos"
new = "read_device: sg13_lv_pmos"
key = "read_device"
reason = "is not one of sg13_lv_nmos, sg13_hv_nmos"

[[case]]
id = "min_above_max"
old = "program_nmos_w_um: {min: 20, max: 160}"
new = "program_nmos_w_um: {min: 200, max: 160}"
key = "sizer.bounds.program_nmos_w_um.min"
reason = "is above max 160"

[[case]]
id = "read_width_at_four"
old = "read_nmos_w_um: {min: 0.6,"
new = "read_nmos_w_um: {min: 0.6,"

[[case]]
id = "read_width_under_four"
old = "read_nmos_w_um: {min: 0.6,"
new = "read_nmos_w_um: {min: 0.59,"
key = "sizer.bounds.read_nmos_w_um.min"
reason = "below the least allowed value 0.6"

[[case]]
id = "hv_read_width"
old = "read_device: sg13_lv_nmos"
new = "read_device: sg13_hv_nmos"
key = "sizer.bounds.read_nmos_w_um.min"
reason = "below the least allowed value 1.2"

[[case]]
id = "latch_width_under_four"
old = "latch_nmos_w_um: {min: 0.6,"
new = "latch_nmos_w_um: {min: 0.5,"
key = "sizer.bounds.latch_nmos_w_um.min"
reason = "below the least allowed value 0.6"

[[case]]
id = "length_short"
old = "sense_l_um: {min: 0.13,"
new = "sense_l_um: {min: 0.12,"
key = "sizer.bounds.sense_l_um.min"
reason = "below the least allowed value 0.13"

[[case]]
id = "taps_float"
old = "read_timer_taps: {min: 2,"
new = "read_timer_taps: {min: 2.5,"
key = "sizer.bounds.read_timer_taps.min"
reason = "must be a whole number"

[[case]]
id = "pair_split"
old = "    program_nmos_w_um: {min: 20, max: 160}\n"
new = "    program_nmos_w_um: {min: 20, max: 160}\n    mn3_w_um: {min: 20, max: 160}\n"
key = "sizer.bounds.mn3_w_um"
reason = "is not a known key"

[[case]]
id = "variable_missing"
old = "    sense_l_um: {min: 0.13, max: 1}\n"
new = ""
key = "sizer.bounds.sense_l_um"
reason = "is missing"

[[case]]
id = "variable_unknown"
old = "    read_timer_taps:"
new = "    mn5_w_um: {min: 1, max: 2}\n    read_timer_taps:"
key = "sizer.bounds.mn5_w_um"
reason = "is not a known key"

# Guard band
[[case]]
id = "guard_high"
old = "rd_to_dout: 0.1"
new = "rd_to_dout: 1"
key = "sizer.guard_band.rd_to_dout"
reason = "not including 1"

[[case]]
id = "guard_near_one"
old = "rd_to_dout: 0.1"
new = "rd_to_dout: 0.99"

[[case]]
id = "guard_negative"
old = "rd_to_dout: 0.1"
new = "rd_to_dout: -0.1"
key = "sizer.guard_band.rd_to_dout"
reason = "must lie from 0"

[[case]]
id = "guard_missing"
old = "    recovery: 0\n"
new = ""
key = "sizer.guard_band.recovery"
reason = "is missing"

[[case]]
id = "guard_unknown"
old = "    recovery: 0\n"
new = "    recovery: 0\n    speed: 0.1\n"
key = "sizer.guard_band.speed"
reason = "names no row of limits"

# Limits rows
[[case]]
id = "row_min_above_max"
old = "max: 2000, unit: ohm"
new = "min: 2001, max: 2000, unit: ohm"
key = "limits.rsense_normal.min"
reason = "is above max 2000"

[[case]]
id = "row_no_limit"
old = "figure: recovery.bit_errors, max: 0}"
new = "figure: recovery.bit_errors}"
key = "limits.recovery"
reason = "has neither min nor max"

[[case]]
id = "row_min_nan"
old = "min: 10, unit: mA}"
new = "min: .nan, unit: mA}"
key = "limits.program_current.min"
reason = "must be a finite number, not nan"

[[case]]
id = "row_min_inf"
old = "min: 10, unit: mA}"
new = "min: .inf, unit: mA}"
key = "limits.program_current.min"
reason = "must be a finite number, not inf"

[[case]]
id = "row_max_minus_inf"
old = "max: 2000, unit: ohm"
new = "max: -.inf, unit: ohm"
key = "limits.rsense_normal.max"
reason = "must be a finite number, not -inf"

[[case]]
id = "row_corner"
old = "min: 10, unit: mA}"
new = "min: 10, unit: mA, corners: [tt, cold]}"
key = "limits.program_current.corners[1]"
reason = "'cold' is not one of the corners"

[[case]]
id = "row_twice"
old = "  - {name: recovery,"
new = "  - {name: mode_bias,"
key = "limits.mode_bias.name"
reason = "is given twice"

[[case]]
id = "statistic_alone"
old = "samples: 50, statistic"
new = "statistic"
key = "limits.sense_margin.statistic"
reason = "needs samples"

[[case]]
id = "statistic_unknown"
old = "statistic: sigma"
new = "statistic: median"
key = "limits.sense_margin.statistic"
reason = "is not one of mean, sigma"

[[case]]
id = "stretch_word"
old = "um2, stretch: true}"
new = "um2, stretch: yes please}"
key = "limits.area.stretch"
reason = "must be true or false"

[[case]]
id = "stretch_yes"
old = "um2, stretch: true}"
new = "um2, stretch: yes}"
key = "limits.area.stretch"
reason = "must be true or false, not str"

# Corners
[[case]]
id = "corner_process"
old = "process: sf"
new = "process: sx"
key = "corners.shift.process"
reason = "is not one of tt, ss"

[[case]]
id = "corner_res"
old = "res: bcs, cap: bcs"
new = "res: typ, cap: bcs"
key = "corners.fast.res"
reason = "is not one of bcs, wcs"

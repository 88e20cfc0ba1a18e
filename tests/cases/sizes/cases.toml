# Sizes cases
#
# Each case changes sizing/efuse_otp_4x8.sizes.yaml by replacing each text of old (found exactly once in the part
# of the file up to the end of the efuse_bitcell block) with the text of new at the same place, or takes a file of
# this folder whole. The file is written as sizing/NAME.sizes.yaml (NAME is efuse_otp_4x8 unless the case gives as)
# in a fresh folder that holds a copy of spec/, and python3 -m khufusesizer netlists runs on it with --out naming a
# folder that does not exist, or, where the case gives out, an existing file (file) or a folder under one
# (under_file). A case with key and reason must exit 2 with one error line that names the file, the key and the
# reason, and must leave no output; a case without them must write the netlists.

# Whole files
[[case]]
id = "absent"
file = "absent.sizes.yaml"
key = "absent.sizes.yaml"
reason = "cannot be read"

[[case]]
id = "unclosed"
file = "unclosed.sizes.yaml"
key = "line 2, column 1"
reason = "is not valid YAML"

[[case]]
id = "words"
file = "words.sizes.yaml"
key = "the file"
reason = "has no 'cells' mapping"

[[case]]
id = "empty"
file = "empty.sizes.yaml"
key = "the file"
reason = "has no 'cells' mapping"

[[case]]
id = "binary"
file = "binary.sizes.yaml"
key = "line 1, column 2"
reason = "is not UTF-8 text (byte 0x8b"

[[case]]
id = "latin1_comment"
file = "latin1_comment.sizes.yaml"
key = "line 2, column 12"
reason = "is not UTF-8 text (byte 0xb5"

# Keys
[[case]]
id = "unknown_top_key"
old = ["made_by: budget"]
new = ["made_by: budget\nowner: nobody"]
key = "unknown key"
reason = "'owner'"

[[case]]
id = "made_by_list"
old = ["made_by: budget"]
new = ["made_by: [budget]"]
key = "made_by"
reason = "must name what made these sizes"

[[case]]
id = "made_by_absent"
old = ["made_by: budget\n"]
new = [""]
key = "made_by"
reason = "must name what made these sizes"

[[case]]
id = "sizer_without_record"
old = ["made_by: budget"]
new = ["made_by: sizer"]
key = "made_by"
reason = "is sizer, but the file has no sizer record"

[[case]]
id = "sizer_record_not_mapping"
old = ["made_by: budget"]
new = ["made_by: sizer\nsizer: [seed, 1]"]
key = "sizer"
reason = "must be a mapping"

[[case]]
id = "unknown_device_key"
old = ["R2: {model: rsil, w_um: 0.5, l_um: 5.0}"]
new = ["R2: {model: rsil, w_um: 0.5, l_um: 5.0, colour: red}"]
key = "cells.efuse_bitcell.R2"
reason = "has unknown key 'colour'"

[[case]]
id = "list_as_key"
old = ["made_by: budget"]
new = ["made_by: budget\n[a, b]: c"]
key = "line 5, column 1"
reason = "a key must be a word, not a list"

[[case]]
id = "model_list"
old = ["MN2: {model: sg13_lv_nmos"]
new = ["MN2: {model: [sg13_lv_nmos]"]
key = "cells.efuse_bitcell.MN2.model"
reason = "['sg13_lv_nmos'] is not a device of this kit"

[[case]]
id = "model_unknown"
old = ["MN2: {model: sg13_lv_nmos"]
new = ["MN2: {model: nokit_nmos"]
key = "cells.efuse_bitcell.MN2.model"
reason = "'nokit_nmos' is not a device of this kit"

[[case]]
id = "device_missing"
old = ["    R2: {model: rsil, w_um: 0.5, l_um: 5.0}\n"]
new = [""]
key = "efuse_bitcell"
reason = "has no size for R2"

[[case]]
id = "extra_cell"
old = ["cells:\n"]
new = ["cells:\n  efuse_spare:\n    MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}\n"]
key = "cells.efuse_spare"
reason = "is not a registered cell"

# Numbers
[[case]]
id = "width_word"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN2: {model: sg13_lv_nmos, w_um: one", "MN4: {model: sg13_lv_nmos, w_um: one"]
key = "cells.efuse_bitcell.MN2.w_um"
reason = "must be a finite number"

[[case]]
id = "width_nan"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN2: {model: sg13_lv_nmos, w_um: .nan", "MN4: {model: sg13_lv_nmos, w_um: .nan"]
key = "cells.efuse_bitcell.MN2.w_um"
reason = "must be a finite number, not nan"

[[case]]
id = "width_inf"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0", "MN3: {model: sg13_hv_nmos, w_um: 80.0"]
new = ["MN1: {model: sg13_hv_nmos, w_um: .inf", "MN3: {model: sg13_hv_nmos, w_um: .inf"]
key = "cells.efuse_bitcell.MN1.w_um"
reason = "must be a finite number, not inf"

[[case]]
id = "length_nan"
old = ["R1: {model: rsil, w_um: 0.5, l_um: 5.0}", "R2: {model: rsil, w_um: 0.5, l_um: 5.0}"]
new = ["R1: {model: rsil, w_um: 0.5, l_um: .nan}", "R2: {model: rsil, w_um: 0.5, l_um: .nan}"]
key = "cells.efuse_bitcell.R1.l_um"
reason = "must be a finite number, not nan"

[[case]]
id = "width_scientific"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN2: {model: sg13_lv_nmos, w_um: 1e0", "MN4: {model: sg13_lv_nmos, w_um: 1.0e0"]

[[case]]
id = "width_huge"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0", "MN3: {model: sg13_hv_nmos, w_um: 80.0"]
new = ["MN1: {model: sg13_hv_nmos, w_um: 1.0e9", "MN3: {model: sg13_hv_nmos, w_um: 1.0e9"]
key = "cells.efuse_bitcell.MN1.w_um"
reason = "per finger (8 fingers) is 1.25e+08, above the kit maximum of 10 um"

[[case]]
id = "fingers_zero"
old = ["fingers: 1}\n    MN3"]
new = ["fingers: 0}\n    MN3"]
key = "cells.efuse_bitcell.MN2.fingers"
reason = "must be a whole number of at least 1"

# Kit limits and grid
[[case]]
id = "finger_below_minimum"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0", "MN3: {model: sg13_hv_nmos, w_um: 80.0"]
new = ["MN1: {model: sg13_hv_nmos, w_um: 2.3", "MN3: {model: sg13_hv_nmos, w_um: 2.3"]
key = "cells.efuse_bitcell.MN1.w_um"
reason = "per finger (8 fingers) is 0.2875, below the kit minimum of 0.3 um"

[[case]]
id = "width_at_minimum"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN2: {model: sg13_lv_nmos, w_um: 0.15", "MN4: {model: sg13_lv_nmos, w_um: 0.15"]

[[case]]
id = "width_below_minimum"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN2: {model: sg13_lv_nmos, w_um: 0.145", "MN4: {model: sg13_lv_nmos, w_um: 0.145"]
key = "cells.efuse_bitcell.MN2.w_um"
reason = "is 0.145, below the kit minimum of 0.15 um"

[[case]]
id = "finger_above_maximum"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0", "MN3: {model: sg13_hv_nmos, w_um: 80.0"]
new = ["MN1: {model: sg13_hv_nmos, w_um: 80.04", "MN3: {model: sg13_hv_nmos, w_um: 80.04"]
key = "cells.efuse_bitcell.MN1.w_um"
reason = "per finger (8 fingers) is 10.005, above the kit maximum of 10 um"

[[case]]
id = "length_below_minimum"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13", "MN4: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13"]
new = ["MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.125", "MN4: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.125"]
key = "cells.efuse_bitcell.MN2.l_um"
reason = "is below the kit minimum of 0.13 um"

[[case]]
id = "length_above_maximum"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13", "MN4: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13"]
new = ["MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 10.005", "MN4: {model: sg13_lv_nmos, w_um: 1.0, l_um: 10.005"]
key = "cells.efuse_bitcell.MN2.l_um"
reason = "is above the kit maximum of 10 um"

[[case]]
id = "finger_off_grid"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}", "MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}"]
new = ["MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 9}", "MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 9}"]
key = "cells.efuse_bitcell.MN1.w_um"
reason = "per finger (9 fingers) is 8.88889 um, off the 0.005 um grid; the nearest legal w_um are 79.965 and 80.01"

[[case]]
id = "wide_finger_off_grid"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}", "MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}"]
new = ["MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 3}", "MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 3}"]
key = "cells.efuse_bitcell.MN1.w_um"
reason = "per finger (3 fingers) is 26.6667, above the kit maximum of 10 um"

[[case]]
id = "width_off_grid"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN2: {model: sg13_lv_nmos, w_um: 1.0013", "MN4: {model: sg13_lv_nmos, w_um: 1.0013"]
key = "cells.efuse_bitcell.MN2.w_um"
reason = "is 1.0013 um, off the 0.005 um grid; the nearest legal w_um are 1 and 1.005"

[[case]]
id = "length_off_grid"
old = ["R1: {model: rsil, w_um: 0.5, l_um: 5.0}", "R2: {model: rsil, w_um: 0.5, l_um: 5.0}"]
new = ["R1: {model: rsil, w_um: 0.5, l_um: 5.0021}", "R2: {model: rsil, w_um: 0.5, l_um: 5.0021}"]
key = "cells.efuse_bitcell.R1.l_um"
reason = "is 5.0021 um, off the 0.005 um grid; the nearest legal l_um are 5 and 5.005"

# Roles and pairs of the cell
[[case]]
id = "program_as_pmos"
old = ["MN1: {model: sg13_hv_nmos", "MN3: {model: sg13_hv_nmos"]
new = ["MN1: {model: sg13_hv_pmos", "MN3: {model: sg13_hv_pmos"]
key = "efuse_bitcell MN1"
reason = "is the program device, so its model must be sg13_hv_nmos, not sg13_hv_pmos"

[[case]]
id = "program_as_rsil"
old = ["MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}", "MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}"]
new = ["MN1: {model: rsil, w_um: 0.5, l_um: 5.0}", "MN3: {model: rsil, w_um: 0.5, l_um: 5.0}"]
key = "efuse_bitcell MN1"
reason = "is the program device, so its model must be sg13_hv_nmos, not rsil"

[[case]]
id = "read_as_pmos"
old = ["MN2: {model: sg13_lv_nmos", "MN4: {model: sg13_lv_nmos"]
new = ["MN2: {model: sg13_lv_pmos", "MN4: {model: sg13_lv_pmos"]
key = "efuse_bitcell MN2"
reason = "is the read device, so its model must be sg13_lv_nmos or sg13_hv_nmos, not sg13_lv_pmos"

[[case]]
id = "read_as_rsil"
old = ["MN2: {model: sg13_lv_nmos", "MN4: {model: sg13_lv_nmos"]
new = ["MN2: {model: rsil", "MN4: {model: rsil"]
key = "efuse_bitcell MN2"
reason = "is the read device, so its model must be sg13_lv_nmos or sg13_hv_nmos, not rsil"

[[case]]
id = "link_as_nmos"
old = ["R1: {model: rsil", "R2: {model: rsil"]
new = ["R1: {model: sg13_lv_nmos", "R2: {model: sg13_lv_nmos"]
key = "efuse_bitcell R1"
reason = "is the link device, so its model must be rsil"

[[case]]
id = "extra_device"
old = ["    R2: {model: rsil, w_um: 0.5, l_um: 5.0}\n"]
new = ["    R2: {model: rsil, w_um: 0.5, l_um: 5.0}\n    R3: {model: rsil, w_um: 0.5, l_um: 5.0, fingers: 4}\n"]
key = "efuse_bitcell"
reason = "has no device R3"

[[case]]
id = "program_pair_unequal"
old = ["MN3: {model: sg13_hv_nmos, w_um: 80.0"]
new = ["MN3: {model: sg13_hv_nmos, w_um: 72.0"]
key = "efuse_bitcell MN1 and MN3"
reason = "must be equal in a symmetric cell (sg13_hv_nmos 80/0.45 um in 8 fingers against sg13_hv_nmos 72/0.45 um in 8 fingers)"

[[case]]
id = "read_pair_unequal"
old = ["MN4: {model: sg13_lv_nmos, w_um: 1.0"]
new = ["MN4: {model: sg13_lv_nmos, w_um: 2.0"]
key = "efuse_bitcell MN2 and MN4"
reason = "must be equal in a symmetric cell (sg13_lv_nmos 1/0.13 um against sg13_lv_nmos 2/0.13 um)"

[[case]]
id = "link_fingers"
old = ["R1: {model: rsil, w_um: 0.5, l_um: 5.0}", "R2: {model: rsil, w_um: 0.5, l_um: 5.0}"]
new = ["R1: {model: rsil, w_um: 0.5, l_um: 5.0, fingers: 4}", "R2: {model: rsil, w_um: 0.5, l_um: 5.0, fingers: 4}"]
key = "cells.efuse_bitcell.R1.fingers"
reason = "is given, but an rsil link has no fingers"

# Against the specification
[[case]]
id = "spec_missing_file"
old = ["spec: ../spec/efuse_otp_4x8.yaml"]
new = ["spec: ../spec/efuse_otp_2x2.yaml"]
key = "spec names ../spec/efuse_otp_2x2.yaml"
reason = "which is not a file"

[[case]]
id = "spec_absent"
old = ["spec: ../spec/efuse_otp_4x8.yaml\n"]
new = [""]
key = "spec"
reason = "must name the specification file that these sizes are for"

[[case]]
id = "spec_of_other_size"
old = ["spec: ../spec/efuse_otp_4x8.yaml"]
new = ["spec: ../spec/efuse_otp_8x8.yaml"]
key = "efuse_otp_4x8.sizes.yaml"
reason = "sizes efuse_otp_8x8, so it must be named efuse_otp_8x8.sizes.yaml"

[[case]]
id = "read_device_not_spec"
old = ["MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13", "MN4: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13"]
new = ["MN2: {model: sg13_hv_nmos, w_um: 1.0, l_um: 0.45", "MN4: {model: sg13_hv_nmos, w_um: 1.0, l_um: 0.45"]
key = "efuse_bitcell MN2"
reason = "is sg13_hv_nmos, but the specification's read_device is sg13_lv_nmos"

[[case]]
id = "link_width_not_spec"
old = ["R1: {model: rsil, w_um: 0.5", "R2: {model: rsil, w_um: 0.5"]
new = ["R1: {model: rsil, w_um: 1.0", "R2: {model: rsil, w_um: 1.0"]
key = "efuse_bitcell R1 w_um"
reason = "is 1, but the specification's link width is 0.5 um"

# Output folder
[[case]]
id = "out_is_file"
old = []
new = []
out = "file"
key = "out"
reason = "cannot be an output folder, because it is a file"

[[case]]
id = "out_under_file"
old = []
new = []
out = "under_file"
key = "netlists"
reason = "cannot be an output folder, because"

[[case]]
id = "good"
old = []
new = []

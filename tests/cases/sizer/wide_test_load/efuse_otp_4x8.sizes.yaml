# efuse_otp_4x8 sizes with a wide, long test load
# The cells of the sizes that make size wrote on commit 86fb84c, whose 3.745/4.06 um test load lifts the bit line
# when LOADb_TEST rises and drives about 600 uA into the intact link at fast, in the test reads that the trial did
# not then run.
made_by: make size on commit 86fb84c
spec: ../../../../spec/efuse_otp_4x8.yaml
cells:
  efuse_bitcell:
    MN1: {model: sg13_hv_nmos, w_um: 80, l_um: 0.45, fingers: 8}
    MN2: {model: sg13_lv_nmos, w_um: 0.805, l_um: 0.13, fingers: 1}
    MN3: {model: sg13_hv_nmos, w_um: 80, l_um: 0.45, fingers: 8}
    MN4: {model: sg13_lv_nmos, w_um: 0.805, l_um: 0.13, fingers: 1}
    R1: {model: rsil, w_um: 0.5, l_um: 5}
    R2: {model: rsil, w_um: 0.5, l_um: 5}
  bl_column:
    MN1: {model: sg13_lv_nmos, w_um: 1, l_um: 0.13, fingers: 1}
    MN2: {model: sg13_lv_nmos, w_um: 1, l_um: 0.13, fingers: 1}
    MP1: {model: sg13_lv_pmos, w_um: 0.84, l_um: 0.255, fingers: 1}
    MP2: {model: sg13_lv_pmos, w_um: 0.84, l_um: 0.255, fingers: 1}
    MP3: {model: sg13_lv_pmos, w_um: 3.745, l_um: 4.06, fingers: 1}
    MP4: {model: sg13_lv_pmos, w_um: 3.745, l_um: 4.06, fingers: 1}
  sa_dff:
    MP1: {model: sg13_lv_pmos, w_um: 0.75, l_um: 0.5, fingers: 1}
    MP2: {model: sg13_lv_pmos, w_um: 3.32, l_um: 0.36, fingers: 1}
    MP3: {model: sg13_lv_pmos, w_um: 3.32, l_um: 0.36, fingers: 1}
    MP4: {model: sg13_lv_pmos, w_um: 0.81, l_um: 0.13, fingers: 1}
    MP5: {model: sg13_lv_pmos, w_um: 0.81, l_um: 0.13, fingers: 1}
    MN1: {model: sg13_lv_nmos, w_um: 1.09, l_um: 0.13, fingers: 1}
    MN2: {model: sg13_lv_nmos, w_um: 1.09, l_um: 0.13, fingers: 1}
    MN3: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MN4: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MN5: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MN6: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MP6: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP7: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP8: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP9: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MN7: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MN8: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MN9: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}
    MN10: {model: sg13_lv_nmos, w_um: 0.3, l_um: 0.13, fingers: 1}

# efuse_otp_4x8 sizes at a point away from the budget sizes
# The read devices at a point where the trials' factors were not measured, at which the trial figures are
# compared with the transient benches; every other device as in sizing/efuse_otp_4x8.sizes.yaml. Written for
# the comparison, not by the sizer.
made_by: budget
spec: ../../../../spec/efuse_otp_4x8.yaml
cells:
  efuse_bitcell:
    MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}
    MN2: {model: sg13_lv_nmos, w_um: 1.2, l_um: 0.13, fingers: 1}
    MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}
    MN4: {model: sg13_lv_nmos, w_um: 1.2, l_um: 0.13, fingers: 1}
    R1: {model: rsil, w_um: 0.5, l_um: 5.0}
    R2: {model: rsil, w_um: 0.5, l_um: 5.0}
  bl_column:
    MN1: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13, fingers: 1}
    MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13, fingers: 1}
    MP1: {model: sg13_lv_pmos, w_um: 1.5, l_um: 0.5, fingers: 1}
    MP2: {model: sg13_lv_pmos, w_um: 1.5, l_um: 0.5, fingers: 1}
    MP3: {model: sg13_lv_pmos, w_um: 0.8, l_um: 2.0, fingers: 1}
    MP4: {model: sg13_lv_pmos, w_um: 0.8, l_um: 2.0, fingers: 1}
  sa_dff:
    MP1: {model: sg13_lv_pmos, w_um: 1.6, l_um: 0.5, fingers: 1}
    MP2: {model: sg13_lv_pmos, w_um: 3.0, l_um: 0.5, fingers: 1}
    MP3: {model: sg13_lv_pmos, w_um: 3.0, l_um: 0.5, fingers: 1}
    MP4: {model: sg13_lv_pmos, w_um: 1.4, l_um: 0.13, fingers: 1}
    MP5: {model: sg13_lv_pmos, w_um: 1.4, l_um: 0.13, fingers: 1}
    MN1: {model: sg13_lv_nmos, w_um: 0.8, l_um: 0.13, fingers: 1}
    MN2: {model: sg13_lv_nmos, w_um: 0.8, l_um: 0.13, fingers: 1}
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

# efuse_otp_4x8 sizes at a corner of the read bounds
# Read devices with every read variable of sizer.bounds at its minimum, for DRC and LVS of the drawn read cells;
# every other device as in sizing/efuse_otp_4x8.sizes.yaml. Written from the bounds of spec/efuse_otp_4x8.yaml, each
# width snapped and split into fingers as the sizer does, not by the sizer.
made_by: budget
spec: ../../../../spec/efuse_otp_4x8.yaml
cells:
  efuse_bitcell:
    MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}
    MN2: {model: sg13_lv_nmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MN3: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}
    MN4: {model: sg13_lv_nmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    R1: {model: rsil, w_um: 0.5, l_um: 5.0}
    R2: {model: rsil, w_um: 0.5, l_um: 5.0}
  bl_column:
    MN1: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13, fingers: 1}
    MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13, fingers: 1}
    MP1: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP2: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP3: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.5, fingers: 1}
    MP4: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.5, fingers: 1}
  sa_dff:
    MP1: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.5, fingers: 1}
    MP2: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP3: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP4: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MP5: {model: sg13_lv_pmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MN1: {model: sg13_lv_nmos, w_um: 0.6, l_um: 0.13, fingers: 1}
    MN2: {model: sg13_lv_nmos, w_um: 0.6, l_um: 0.13, fingers: 1}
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

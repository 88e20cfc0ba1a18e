# efuse_otp 4x8, révision 2
name: efuse_otp_4x8

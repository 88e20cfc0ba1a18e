# efuse_otp_4x8 sizes
# MN2 at 1 µm, from the budget
made_by: budget

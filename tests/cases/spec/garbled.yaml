# Garbled specification
name: efuse_otp_4x8
kit: [ihp-sg13g2
rows: 4

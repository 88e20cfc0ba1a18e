# Sizer

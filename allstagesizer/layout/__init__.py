# KLayout generator of the rectifier layout

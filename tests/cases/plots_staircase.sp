staircase parameters for the plot reader
.param period=3.33333333e-07
.param dwell=4.00000000e-06
.param first_sample=1.8333333e-06
.param level1=-0.76
.param level2=-0.5
.param level3=-0.2
.param level4=-0.03
.param level5=0.03
.param level6=0.2
.param level7=0.5
.param level8=0.76

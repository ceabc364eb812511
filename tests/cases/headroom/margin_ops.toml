# op values that put the X window 0.1 mV inside or outside 0.44 V to 0.76 V at tt
[low_inside]
MN = {vgs = 0.40, vds = 0.40, vdss = 0.3899, vth = 0.3, ids = 20e-6}
MP = {vgs = 0.45, vds = 0.45, vdss = 0.2000, vth = 0.3, ids = 20e-6}
passed = true

[low_outside]
MN = {vgs = 0.40, vds = 0.40, vdss = 0.3901, vth = 0.3, ids = 20e-6}
MP = {vgs = 0.45, vds = 0.45, vdss = 0.2000, vth = 0.3, ids = 20e-6}
passed = false

[high_inside]
MN = {vgs = 0.40, vds = 0.40, vdss = 0.2000, vth = 0.3, ids = 20e-6}
MP = {vgs = 0.45, vds = 0.45, vdss = 0.3899, vth = 0.3, ids = 20e-6}
passed = true

[high_outside]
MN = {vgs = 0.40, vds = 0.40, vdss = 0.2000, vth = 0.3, ids = 20e-6}
MP = {vgs = 0.45, vds = 0.45, vdss = 0.3901, vth = 0.3, ids = 20e-6}
passed = false

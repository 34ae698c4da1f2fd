# A two-stage loop with no parasitic capacitance and the mirror pole far away,
# so that the loop gain has exactly two poles and one zero. The swing knees are
# narrow enough to leave the small signal alone at the operating point. Tian's
# probe needs some current into fb, so cin is 1 fF, a pole at 10 GHz.
vdd = 1.8
temp = 27

[params]
gm1 = 200e-6
itail = 20e-6
vos = 0.0
fmirror = 1e15
gvin = 0.5e-6
gvss = 0.0
cgate = 0.0
cvin = 0.0
cin = 1e-15
vfloor = 0.1
knee_floor = 1e-3
knee_top = 1e-3
gpullup = 0.0
tpullup = 1e-6
vuvlo = 1.0
uvwidth = 1e-3
gclamp = 0.0
cc = 16e-12
rz = 4e3
cinner = 0.0
crz = 0.0
cwell = 0.0
ispec = 6.5e-4
vth = 0.58
slope = 1.3
lambda = 0.08
cgs = 0.0
cgd = 0.0
cdb = 0.0
rtop = 20e3
rbottom = 100e3
cfb = 0.0
cdivider = 0.0
cload = 200e-12

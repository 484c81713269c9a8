.param band = {cap_scale > 1.1 ? 7 : (cap_scale < 0.9 ? 48 : 20)}
.param vctrl_lock = {cap_scale > 1.1 ? 0.2745 : (cap_scale < 0.9 ? 0.3797 : 0.3370)}
.param trim = {cap_scale>1.1?39:(cap_scale<0.9?27:30)}
.param icp = {cap_scale > 1.1 ? 3 : 1}

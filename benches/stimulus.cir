* drive ramp, a straight edge of 204 ps (122.5 ps from 20% to 80%), the middle input slew of the characterisation grid
.param ramp=2.04167e-10

# written by nsw.build('nsw', fingers=10, width=10.0).tcl() at commit ec83315eec86, before both_ends
load nsw -silent
box 0.000um 0.000um 6.420um 10.000um
paint ndiff
box 0.850um 0.000um 0.980um 10.000um
paint nmos
box 1.360um 0.000um 1.490um 10.000um
paint nmos
box 1.870um 0.000um 2.000um 10.000um
paint nmos
box 2.380um 0.000um 2.510um 10.000um
paint nmos
box 2.890um 0.000um 3.020um 10.000um
paint nmos
box 3.400um 0.000um 3.530um 10.000um
paint nmos
box 3.910um 0.000um 4.040um 10.000um
paint nmos
box 4.420um 0.000um 4.550um 10.000um
paint nmos
box 4.930um 0.000um 5.060um 10.000um
paint nmos
box 5.440um 0.000um 5.570um 10.000um
paint nmos
box 0.340um 0.000um 0.470um 10.000um
paint nmos
box 5.950um 0.000um 6.080um 10.000um
paint nmos
box 0.070um 0.070um 0.230um 9.930um
paint ndiffc
box 0.580um 0.070um 0.740um 9.930um
paint ndiffc
box 1.090um 0.070um 1.250um 9.930um
paint ndiffc
box 1.600um 0.070um 1.760um 9.930um
paint ndiffc
box 2.110um 0.070um 2.270um 9.930um
paint ndiffc
box 2.620um 0.070um 2.780um 9.930um
paint ndiffc
box 3.130um 0.070um 3.290um 9.930um
paint ndiffc
box 3.640um 0.070um 3.800um 9.930um
paint ndiffc
box 4.150um 0.070um 4.310um 9.930um
paint ndiffc
box 4.660um 0.070um 4.820um 9.930um
paint ndiffc
box 5.170um 0.070um 5.330um 9.930um
paint ndiffc
box 5.680um 0.070um 5.840um 9.930um
paint ndiffc
box 6.190um 0.070um 6.350um 9.930um
paint ndiffc
box 0.850um -0.230um 0.980um 0.000um
paint poly
box 0.850um 10.000um 0.980um 10.200um
paint poly
box 1.360um -0.230um 1.490um 0.000um
paint poly
box 1.360um 10.000um 1.490um 10.200um
paint poly
box 1.870um -0.230um 2.000um 0.000um
paint poly
box 1.870um 10.000um 2.000um 10.200um
paint poly
box 2.380um -0.230um 2.510um 0.000um
paint poly
box 2.380um 10.000um 2.510um 10.200um
paint poly
box 2.890um -0.230um 3.020um 0.000um
paint poly
box 2.890um 10.000um 3.020um 10.200um
paint poly
box 3.400um -0.230um 3.530um 0.000um
paint poly
box 3.400um 10.000um 3.530um 10.200um
paint poly
box 3.910um -0.230um 4.040um 0.000um
paint poly
box 3.910um 10.000um 4.040um 10.200um
paint poly
box 4.420um -0.230um 4.550um 0.000um
paint poly
box 4.420um 10.000um 4.550um 10.200um
paint poly
box 4.930um -0.230um 5.060um 0.000um
paint poly
box 4.930um 10.000um 5.060um 10.200um
paint poly
box 5.440um -0.230um 5.570um 0.000um
paint poly
box 5.440um 10.000um 5.570um 10.200um
paint poly
box 0.850um -0.530um 5.570um -0.230um
paint poly
box 1.090um -0.460um 1.250um -0.300um
paint polycont
box 1.040um -0.600um 1.300um -0.220um
paint metal1
box 1.070um -0.480um 1.270um -0.280um
paint via1
box 2.110um -0.460um 2.270um -0.300um
paint polycont
box 2.060um -0.600um 2.320um -0.220um
paint metal1
box 2.090um -0.480um 2.290um -0.280um
paint via1
box 3.130um -0.460um 3.290um -0.300um
paint polycont
box 3.080um -0.600um 3.340um -0.220um
paint metal1
box 3.110um -0.480um 3.310um -0.280um
paint via1
box 4.150um -0.460um 4.310um -0.300um
paint polycont
box 4.100um -0.600um 4.360um -0.220um
paint metal1
box 4.130um -0.480um 4.330um -0.280um
paint via1
box 5.170um -0.460um 5.330um -0.300um
paint polycont
box 5.120um -0.600um 5.380um -0.220um
paint metal1
box 5.150um -0.480um 5.350um -0.280um
paint via1
box 1.020um -0.530um 5.400um -0.230um
paint metal2
box 0.000um -1.820um 6.420um -0.820um
paint metal1
box 0.000um 10.230um 6.420um 11.230um
paint metal1
box 0.070um -0.920um 0.230um 9.980um
paint metal1
box 0.580um -0.920um 0.740um 9.980um
paint metal1
box 1.090um 0.020um 1.250um 10.330um
paint metal1
box 1.600um -0.920um 1.760um 9.980um
paint metal1
box 2.110um 0.020um 2.270um 10.330um
paint metal1
box 2.620um -0.920um 2.780um 9.980um
paint metal1
box 3.130um 0.020um 3.290um 10.330um
paint metal1
box 3.640um -0.920um 3.800um 9.980um
paint metal1
box 4.150um 0.020um 4.310um 10.330um
paint metal1
box 4.660um -0.920um 4.820um 9.980um
paint metal1
box 5.170um 0.020um 5.330um 10.330um
paint metal1
box 5.680um -0.920um 5.840um 9.980um
paint metal1
box 6.190um -0.920um 6.350um 9.980um
paint metal1
box 0.340um -1.320um 0.470um 10.200um
paint poly
box 0.255um -1.470um 0.555um -1.170um
paint poly
box 0.325um -1.400um 0.485um -1.240um
paint polycont
box 5.950um -1.320um 6.080um 10.200um
paint poly
box 5.865um -1.470um 6.165um -1.170um
paint poly
box 5.935um -1.400um 6.095um -1.240um
paint polycont
box -0.860um -2.680um 7.280um -2.320um
paint psubdiff
box -0.860um 11.730um 7.280um 12.090um
paint psubdiff
box -0.860um -2.680um -0.500um 12.090um
paint psubdiff
box 6.920um -2.680um 7.280um 12.090um
paint psubdiff
box -0.760um -2.580um 7.180um -2.420um
paint psubdiffcont
box -0.760um 11.830um 7.180um 11.990um
paint psubdiffcont
box -0.760um -2.580um -0.600um 11.990um
paint psubdiffcont
box 7.020um -2.580um 7.180um 11.990um
paint psubdiffcont
box -0.860um -2.680um 7.280um -2.320um
paint metal1
box -0.860um 11.730um 7.280um 12.090um
paint metal1
box -0.860um -2.680um -0.500um 12.090um
paint metal1
box 6.920um -2.680um 7.280um 12.090um
paint metal1
box 3.010um 10.230um 3.410um 11.230um
label D c metal1
port make 1
port class inout
box 3.010um -0.530um 3.410um -0.230um
label G c metal2
port make 2
port class inout
box 3.010um -1.820um 3.410um -0.820um
label S c metal1
port make 3
port class inout
box 3.010um -2.680um 3.410um -2.320um
label B c metal1
port make 4
port class inout
select clear
save nsw

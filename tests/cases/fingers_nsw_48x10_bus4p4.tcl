# written by nsw.build('branch_var_sw48', fingers=48, width=10.0, bus=4.4).tcl() at commit ec83315eec86, before both_ends
load branch_var_sw48 -silent
box 0.000um 0.000um 25.800um 10.000um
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
box 5.950um 0.000um 6.080um 10.000um
paint nmos
box 6.460um 0.000um 6.590um 10.000um
paint nmos
box 6.970um 0.000um 7.100um 10.000um
paint nmos
box 7.480um 0.000um 7.610um 10.000um
paint nmos
box 7.990um 0.000um 8.120um 10.000um
paint nmos
box 8.500um 0.000um 8.630um 10.000um
paint nmos
box 9.010um 0.000um 9.140um 10.000um
paint nmos
box 9.520um 0.000um 9.650um 10.000um
paint nmos
box 10.030um 0.000um 10.160um 10.000um
paint nmos
box 10.540um 0.000um 10.670um 10.000um
paint nmos
box 11.050um 0.000um 11.180um 10.000um
paint nmos
box 11.560um 0.000um 11.690um 10.000um
paint nmos
box 12.070um 0.000um 12.200um 10.000um
paint nmos
box 12.580um 0.000um 12.710um 10.000um
paint nmos
box 13.090um 0.000um 13.220um 10.000um
paint nmos
box 13.600um 0.000um 13.730um 10.000um
paint nmos
box 14.110um 0.000um 14.240um 10.000um
paint nmos
box 14.620um 0.000um 14.750um 10.000um
paint nmos
box 15.130um 0.000um 15.260um 10.000um
paint nmos
box 15.640um 0.000um 15.770um 10.000um
paint nmos
box 16.150um 0.000um 16.280um 10.000um
paint nmos
box 16.660um 0.000um 16.790um 10.000um
paint nmos
box 17.170um 0.000um 17.300um 10.000um
paint nmos
box 17.680um 0.000um 17.810um 10.000um
paint nmos
box 18.190um 0.000um 18.320um 10.000um
paint nmos
box 18.700um 0.000um 18.830um 10.000um
paint nmos
box 19.210um 0.000um 19.340um 10.000um
paint nmos
box 19.720um 0.000um 19.850um 10.000um
paint nmos
box 20.230um 0.000um 20.360um 10.000um
paint nmos
box 20.740um 0.000um 20.870um 10.000um
paint nmos
box 21.250um 0.000um 21.380um 10.000um
paint nmos
box 21.760um 0.000um 21.890um 10.000um
paint nmos
box 22.270um 0.000um 22.400um 10.000um
paint nmos
box 22.780um 0.000um 22.910um 10.000um
paint nmos
box 23.290um 0.000um 23.420um 10.000um
paint nmos
box 23.800um 0.000um 23.930um 10.000um
paint nmos
box 24.310um 0.000um 24.440um 10.000um
paint nmos
box 24.820um 0.000um 24.950um 10.000um
paint nmos
box 0.340um 0.000um 0.470um 10.000um
paint nmos
box 25.330um 0.000um 25.460um 10.000um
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
box 6.700um 0.070um 6.860um 9.930um
paint ndiffc
box 7.210um 0.070um 7.370um 9.930um
paint ndiffc
box 7.720um 0.070um 7.880um 9.930um
paint ndiffc
box 8.230um 0.070um 8.390um 9.930um
paint ndiffc
box 8.740um 0.070um 8.900um 9.930um
paint ndiffc
box 9.250um 0.070um 9.410um 9.930um
paint ndiffc
box 9.760um 0.070um 9.920um 9.930um
paint ndiffc
box 10.270um 0.070um 10.430um 9.930um
paint ndiffc
box 10.780um 0.070um 10.940um 9.930um
paint ndiffc
box 11.290um 0.070um 11.450um 9.930um
paint ndiffc
box 11.800um 0.070um 11.960um 9.930um
paint ndiffc
box 12.310um 0.070um 12.470um 9.930um
paint ndiffc
box 12.820um 0.070um 12.980um 9.930um
paint ndiffc
box 13.330um 0.070um 13.490um 9.930um
paint ndiffc
box 13.840um 0.070um 14.000um 9.930um
paint ndiffc
box 14.350um 0.070um 14.510um 9.930um
paint ndiffc
box 14.860um 0.070um 15.020um 9.930um
paint ndiffc
box 15.370um 0.070um 15.530um 9.930um
paint ndiffc
box 15.880um 0.070um 16.040um 9.930um
paint ndiffc
box 16.390um 0.070um 16.550um 9.930um
paint ndiffc
box 16.900um 0.070um 17.060um 9.930um
paint ndiffc
box 17.410um 0.070um 17.570um 9.930um
paint ndiffc
box 17.920um 0.070um 18.080um 9.930um
paint ndiffc
box 18.430um 0.070um 18.590um 9.930um
paint ndiffc
box 18.940um 0.070um 19.100um 9.930um
paint ndiffc
box 19.450um 0.070um 19.610um 9.930um
paint ndiffc
box 19.960um 0.070um 20.120um 9.930um
paint ndiffc
box 20.470um 0.070um 20.630um 9.930um
paint ndiffc
box 20.980um 0.070um 21.140um 9.930um
paint ndiffc
box 21.490um 0.070um 21.650um 9.930um
paint ndiffc
box 22.000um 0.070um 22.160um 9.930um
paint ndiffc
box 22.510um 0.070um 22.670um 9.930um
paint ndiffc
box 23.020um 0.070um 23.180um 9.930um
paint ndiffc
box 23.530um 0.070um 23.690um 9.930um
paint ndiffc
box 24.040um 0.070um 24.200um 9.930um
paint ndiffc
box 24.550um 0.070um 24.710um 9.930um
paint ndiffc
box 25.060um 0.070um 25.220um 9.930um
paint ndiffc
box 25.570um 0.070um 25.730um 9.930um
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
box 5.950um -0.230um 6.080um 0.000um
paint poly
box 5.950um 10.000um 6.080um 10.200um
paint poly
box 6.460um -0.230um 6.590um 0.000um
paint poly
box 6.460um 10.000um 6.590um 10.200um
paint poly
box 6.970um -0.230um 7.100um 0.000um
paint poly
box 6.970um 10.000um 7.100um 10.200um
paint poly
box 7.480um -0.230um 7.610um 0.000um
paint poly
box 7.480um 10.000um 7.610um 10.200um
paint poly
box 7.990um -0.230um 8.120um 0.000um
paint poly
box 7.990um 10.000um 8.120um 10.200um
paint poly
box 8.500um -0.230um 8.630um 0.000um
paint poly
box 8.500um 10.000um 8.630um 10.200um
paint poly
box 9.010um -0.230um 9.140um 0.000um
paint poly
box 9.010um 10.000um 9.140um 10.200um
paint poly
box 9.520um -0.230um 9.650um 0.000um
paint poly
box 9.520um 10.000um 9.650um 10.200um
paint poly
box 10.030um -0.230um 10.160um 0.000um
paint poly
box 10.030um 10.000um 10.160um 10.200um
paint poly
box 10.540um -0.230um 10.670um 0.000um
paint poly
box 10.540um 10.000um 10.670um 10.200um
paint poly
box 11.050um -0.230um 11.180um 0.000um
paint poly
box 11.050um 10.000um 11.180um 10.200um
paint poly
box 11.560um -0.230um 11.690um 0.000um
paint poly
box 11.560um 10.000um 11.690um 10.200um
paint poly
box 12.070um -0.230um 12.200um 0.000um
paint poly
box 12.070um 10.000um 12.200um 10.200um
paint poly
box 12.580um -0.230um 12.710um 0.000um
paint poly
box 12.580um 10.000um 12.710um 10.200um
paint poly
box 13.090um -0.230um 13.220um 0.000um
paint poly
box 13.090um 10.000um 13.220um 10.200um
paint poly
box 13.600um -0.230um 13.730um 0.000um
paint poly
box 13.600um 10.000um 13.730um 10.200um
paint poly
box 14.110um -0.230um 14.240um 0.000um
paint poly
box 14.110um 10.000um 14.240um 10.200um
paint poly
box 14.620um -0.230um 14.750um 0.000um
paint poly
box 14.620um 10.000um 14.750um 10.200um
paint poly
box 15.130um -0.230um 15.260um 0.000um
paint poly
box 15.130um 10.000um 15.260um 10.200um
paint poly
box 15.640um -0.230um 15.770um 0.000um
paint poly
box 15.640um 10.000um 15.770um 10.200um
paint poly
box 16.150um -0.230um 16.280um 0.000um
paint poly
box 16.150um 10.000um 16.280um 10.200um
paint poly
box 16.660um -0.230um 16.790um 0.000um
paint poly
box 16.660um 10.000um 16.790um 10.200um
paint poly
box 17.170um -0.230um 17.300um 0.000um
paint poly
box 17.170um 10.000um 17.300um 10.200um
paint poly
box 17.680um -0.230um 17.810um 0.000um
paint poly
box 17.680um 10.000um 17.810um 10.200um
paint poly
box 18.190um -0.230um 18.320um 0.000um
paint poly
box 18.190um 10.000um 18.320um 10.200um
paint poly
box 18.700um -0.230um 18.830um 0.000um
paint poly
box 18.700um 10.000um 18.830um 10.200um
paint poly
box 19.210um -0.230um 19.340um 0.000um
paint poly
box 19.210um 10.000um 19.340um 10.200um
paint poly
box 19.720um -0.230um 19.850um 0.000um
paint poly
box 19.720um 10.000um 19.850um 10.200um
paint poly
box 20.230um -0.230um 20.360um 0.000um
paint poly
box 20.230um 10.000um 20.360um 10.200um
paint poly
box 20.740um -0.230um 20.870um 0.000um
paint poly
box 20.740um 10.000um 20.870um 10.200um
paint poly
box 21.250um -0.230um 21.380um 0.000um
paint poly
box 21.250um 10.000um 21.380um 10.200um
paint poly
box 21.760um -0.230um 21.890um 0.000um
paint poly
box 21.760um 10.000um 21.890um 10.200um
paint poly
box 22.270um -0.230um 22.400um 0.000um
paint poly
box 22.270um 10.000um 22.400um 10.200um
paint poly
box 22.780um -0.230um 22.910um 0.000um
paint poly
box 22.780um 10.000um 22.910um 10.200um
paint poly
box 23.290um -0.230um 23.420um 0.000um
paint poly
box 23.290um 10.000um 23.420um 10.200um
paint poly
box 23.800um -0.230um 23.930um 0.000um
paint poly
box 23.800um 10.000um 23.930um 10.200um
paint poly
box 24.310um -0.230um 24.440um 0.000um
paint poly
box 24.310um 10.000um 24.440um 10.200um
paint poly
box 24.820um -0.230um 24.950um 0.000um
paint poly
box 24.820um 10.000um 24.950um 10.200um
paint poly
box 0.850um -0.530um 24.950um -0.230um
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
box 6.190um -0.460um 6.350um -0.300um
paint polycont
box 6.140um -0.600um 6.400um -0.220um
paint metal1
box 6.170um -0.480um 6.370um -0.280um
paint via1
box 7.210um -0.460um 7.370um -0.300um
paint polycont
box 7.160um -0.600um 7.420um -0.220um
paint metal1
box 7.190um -0.480um 7.390um -0.280um
paint via1
box 8.230um -0.460um 8.390um -0.300um
paint polycont
box 8.180um -0.600um 8.440um -0.220um
paint metal1
box 8.210um -0.480um 8.410um -0.280um
paint via1
box 9.250um -0.460um 9.410um -0.300um
paint polycont
box 9.200um -0.600um 9.460um -0.220um
paint metal1
box 9.230um -0.480um 9.430um -0.280um
paint via1
box 10.270um -0.460um 10.430um -0.300um
paint polycont
box 10.220um -0.600um 10.480um -0.220um
paint metal1
box 10.250um -0.480um 10.450um -0.280um
paint via1
box 11.290um -0.460um 11.450um -0.300um
paint polycont
box 11.240um -0.600um 11.500um -0.220um
paint metal1
box 11.270um -0.480um 11.470um -0.280um
paint via1
box 12.310um -0.460um 12.470um -0.300um
paint polycont
box 12.260um -0.600um 12.520um -0.220um
paint metal1
box 12.290um -0.480um 12.490um -0.280um
paint via1
box 13.330um -0.460um 13.490um -0.300um
paint polycont
box 13.280um -0.600um 13.540um -0.220um
paint metal1
box 13.310um -0.480um 13.510um -0.280um
paint via1
box 14.350um -0.460um 14.510um -0.300um
paint polycont
box 14.300um -0.600um 14.560um -0.220um
paint metal1
box 14.330um -0.480um 14.530um -0.280um
paint via1
box 15.370um -0.460um 15.530um -0.300um
paint polycont
box 15.320um -0.600um 15.580um -0.220um
paint metal1
box 15.350um -0.480um 15.550um -0.280um
paint via1
box 16.390um -0.460um 16.550um -0.300um
paint polycont
box 16.340um -0.600um 16.600um -0.220um
paint metal1
box 16.370um -0.480um 16.570um -0.280um
paint via1
box 17.410um -0.460um 17.570um -0.300um
paint polycont
box 17.360um -0.600um 17.620um -0.220um
paint metal1
box 17.390um -0.480um 17.590um -0.280um
paint via1
box 18.430um -0.460um 18.590um -0.300um
paint polycont
box 18.380um -0.600um 18.640um -0.220um
paint metal1
box 18.410um -0.480um 18.610um -0.280um
paint via1
box 19.450um -0.460um 19.610um -0.300um
paint polycont
box 19.400um -0.600um 19.660um -0.220um
paint metal1
box 19.430um -0.480um 19.630um -0.280um
paint via1
box 20.470um -0.460um 20.630um -0.300um
paint polycont
box 20.420um -0.600um 20.680um -0.220um
paint metal1
box 20.450um -0.480um 20.650um -0.280um
paint via1
box 21.490um -0.460um 21.650um -0.300um
paint polycont
box 21.440um -0.600um 21.700um -0.220um
paint metal1
box 21.470um -0.480um 21.670um -0.280um
paint via1
box 22.510um -0.460um 22.670um -0.300um
paint polycont
box 22.460um -0.600um 22.720um -0.220um
paint metal1
box 22.490um -0.480um 22.690um -0.280um
paint via1
box 23.530um -0.460um 23.690um -0.300um
paint polycont
box 23.480um -0.600um 23.740um -0.220um
paint metal1
box 23.510um -0.480um 23.710um -0.280um
paint via1
box 24.550um -0.460um 24.710um -0.300um
paint polycont
box 24.500um -0.600um 24.760um -0.220um
paint metal1
box 24.530um -0.480um 24.730um -0.280um
paint via1
box 1.020um -0.530um 24.780um -0.230um
paint metal2
box 0.000um -5.220um 25.800um -0.820um
paint metal1
box 0.000um 10.230um 25.800um 14.630um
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
box 6.190um 0.020um 6.350um 10.330um
paint metal1
box 6.700um -0.920um 6.860um 9.980um
paint metal1
box 7.210um 0.020um 7.370um 10.330um
paint metal1
box 7.720um -0.920um 7.880um 9.980um
paint metal1
box 8.230um 0.020um 8.390um 10.330um
paint metal1
box 8.740um -0.920um 8.900um 9.980um
paint metal1
box 9.250um 0.020um 9.410um 10.330um
paint metal1
box 9.760um -0.920um 9.920um 9.980um
paint metal1
box 10.270um 0.020um 10.430um 10.330um
paint metal1
box 10.780um -0.920um 10.940um 9.980um
paint metal1
box 11.290um 0.020um 11.450um 10.330um
paint metal1
box 11.800um -0.920um 11.960um 9.980um
paint metal1
box 12.310um 0.020um 12.470um 10.330um
paint metal1
box 12.820um -0.920um 12.980um 9.980um
paint metal1
box 13.330um 0.020um 13.490um 10.330um
paint metal1
box 13.840um -0.920um 14.000um 9.980um
paint metal1
box 14.350um 0.020um 14.510um 10.330um
paint metal1
box 14.860um -0.920um 15.020um 9.980um
paint metal1
box 15.370um 0.020um 15.530um 10.330um
paint metal1
box 15.880um -0.920um 16.040um 9.980um
paint metal1
box 16.390um 0.020um 16.550um 10.330um
paint metal1
box 16.900um -0.920um 17.060um 9.980um
paint metal1
box 17.410um 0.020um 17.570um 10.330um
paint metal1
box 17.920um -0.920um 18.080um 9.980um
paint metal1
box 18.430um 0.020um 18.590um 10.330um
paint metal1
box 18.940um -0.920um 19.100um 9.980um
paint metal1
box 19.450um 0.020um 19.610um 10.330um
paint metal1
box 19.960um -0.920um 20.120um 9.980um
paint metal1
box 20.470um 0.020um 20.630um 10.330um
paint metal1
box 20.980um -0.920um 21.140um 9.980um
paint metal1
box 21.490um 0.020um 21.650um 10.330um
paint metal1
box 22.000um -0.920um 22.160um 9.980um
paint metal1
box 22.510um 0.020um 22.670um 10.330um
paint metal1
box 23.020um -0.920um 23.180um 9.980um
paint metal1
box 23.530um 0.020um 23.690um 10.330um
paint metal1
box 24.040um -0.920um 24.200um 9.980um
paint metal1
box 24.550um 0.020um 24.710um 10.330um
paint metal1
box 25.060um -0.920um 25.220um 9.980um
paint metal1
box 25.570um -0.920um 25.730um 9.980um
paint metal1
box 0.340um -3.020um 0.470um 10.200um
paint poly
box 0.255um -3.170um 0.555um -2.870um
paint poly
box 0.325um -3.100um 0.485um -2.940um
paint polycont
box 25.330um -3.020um 25.460um 10.200um
paint poly
box 25.245um -3.170um 25.545um -2.870um
paint poly
box 25.315um -3.100um 25.475um -2.940um
paint polycont
box -0.860um -6.080um 26.660um -5.720um
paint psubdiff
box -0.860um 15.130um 26.660um 15.490um
paint psubdiff
box -0.860um -6.080um -0.500um 15.490um
paint psubdiff
box 26.300um -6.080um 26.660um 15.490um
paint psubdiff
box -0.760um -5.980um 26.560um -5.820um
paint psubdiffcont
box -0.760um 15.230um 26.560um 15.390um
paint psubdiffcont
box -0.760um -5.980um -0.600um 15.390um
paint psubdiffcont
box 26.400um -5.980um 26.560um 15.390um
paint psubdiffcont
box -0.860um -6.080um 26.660um -5.720um
paint metal1
box -0.860um 15.130um 26.660um 15.490um
paint metal1
box -0.860um -6.080um -0.500um 15.490um
paint metal1
box 26.300um -6.080um 26.660um 15.490um
paint metal1
box 12.700um 10.230um 13.100um 14.630um
label D c metal1
port make 1
port class inout
box 12.700um -0.530um 13.100um -0.230um
label G c metal2
port make 2
port class inout
box 12.700um -5.220um 13.100um -0.820um
label S c metal1
port make 3
port class inout
box 12.700um -6.080um 13.100um -5.720um
label B c metal1
port make 4
port class inout
select clear
save branch_var_sw48

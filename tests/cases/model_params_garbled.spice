* gmc_cell model parameters, garbled on purpose for tests/test_model_match.py and tests/test_views_model.py
.model gmc_cell_tt gmc_cell
+ gm=1.704e-04
+ vlin=3.713e-02
+ voff=0.000e+00
+ fp2=8.392e+07
+ rout=7.100e+06 cout=4.2
57e-13
+ cin=4.872e-14
+ gcm=2.943e-05
+ rcm=9.540e+08
+ fcm=6.188e+07
+ vcmo=3.900e-05
+ idd=3.871e-05

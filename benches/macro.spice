* Macro under test with pin drivers and output loads
.include pins.spice

xdrv_clk clk_src clk vdrv 0 pindrv
xdrv_rst_n rst_n_src rst_n vdrv 0 pindrv
xdrv_cen cen_src cen vdrv 0 pindrv
xdrv_wen wen_src wen vdrv 0 pindrv
xdrv_sleep sleep_src sleep vdrv 0 pindrv
xdrv_a0 a0_src a0 vdrv 0 pindrv
xdrv_a1 a1_src a1 vdrv 0 pindrv
xdrv_a2 a2_src a2 vdrv 0 pindrv
xdrv_a3 a3_src a3 vdrv 0 pindrv
xdrv_d0 d0_src d0 vdrv 0 pindrv
xdrv_d1 d1_src d1 vdrv 0 pindrv
xdrv_d2 d2_src d2 vdrv 0 pindrv
xdrv_d3 d3_src d3 vdrv 0 pindrv
xdrv_d4 d4_src d4 vdrv 0 pindrv
xdrv_d5 d5_src d5 vdrv 0 pindrv
xdrv_d6 d6_src d6 vdrv 0 pindrv
xdrv_d7 d7_src d7 vdrv 0 pindrv
xdrv_d8 d8_src d8 vdrv 0 pindrv
xdrv_d9 d9_src d9 vdrv 0 pindrv
xdrv_d10 d10_src d10 vdrv 0 pindrv
xdrv_d11 d11_src d11 vdrv 0 pindrv
xdrv_d12 d12_src d12 vdrv 0 pindrv
xdrv_d13 d13_src d13 vdrv 0 pindrv
xdrv_d14 d14_src d14 vdrv 0 pindrv
xdrv_d15 d15_src d15 vdrv 0 pindrv
xload_q0 q0 vdrv 0 pinload
xload_q1 q1 vdrv 0 pinload
xload_q2 q2 vdrv 0 pinload
xload_q3 q3 vdrv 0 pinload
xload_q4 q4 vdrv 0 pinload
xload_q5 q5 vdrv 0 pinload
xload_q6 q6 vdrv 0 pinload
xload_q7 q7 vdrv 0 pinload
xload_q8 q8 vdrv 0 pinload
xload_q9 q9 vdrv 0 pinload
xload_q10 q10 vdrv 0 pinload
xload_q11 q11 vdrv 0 pinload
xload_q12 q12 vdrv 0 pinload
xload_q13 q13 vdrv 0 pinload
xload_q14 q14 vdrv 0 pinload
xload_q15 q15 vdrv 0 pinload

xdut clk rst_n cen wen sleep a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rgnd enkfivetsram


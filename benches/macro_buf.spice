* Macro under test behind kit buffers on their own supply, Q into a kit buffer and 5 fF
vbuf vbuf 0 {vdd}

rclk clk_src clk_in 500
xbuf_clk clk clk_in vbuf 0 sg13g2_buf_4
rrst_n rst_n_src rst_n_in 500
xbuf_rst_n rst_n rst_n_in vbuf 0 sg13g2_buf_1
rcen cen_src cen_in 500
xbuf_cen cen cen_in vbuf 0 sg13g2_buf_1
rwen wen_src wen_in 500
xbuf_wen wen wen_in vbuf 0 sg13g2_buf_1
rsleep sleep_src sleep_in 500
xbuf_sleep sleep sleep_in vbuf 0 sg13g2_buf_1
ra0 a0_src a0_in 500
xbuf_a0 a0 a0_in vbuf 0 sg13g2_buf_1
ra1 a1_src a1_in 500
xbuf_a1 a1 a1_in vbuf 0 sg13g2_buf_1
ra2 a2_src a2_in 500
xbuf_a2 a2 a2_in vbuf 0 sg13g2_buf_1
ra3 a3_src a3_in 500
xbuf_a3 a3 a3_in vbuf 0 sg13g2_buf_1
rd0 d0_src d0_in 500
xbuf_d0 d0 d0_in vbuf 0 sg13g2_buf_1
rd1 d1_src d1_in 500
xbuf_d1 d1 d1_in vbuf 0 sg13g2_buf_1
rd2 d2_src d2_in 500
xbuf_d2 d2 d2_in vbuf 0 sg13g2_buf_1
rd3 d3_src d3_in 500
xbuf_d3 d3 d3_in vbuf 0 sg13g2_buf_1
rd4 d4_src d4_in 500
xbuf_d4 d4 d4_in vbuf 0 sg13g2_buf_1
rd5 d5_src d5_in 500
xbuf_d5 d5 d5_in vbuf 0 sg13g2_buf_1
rd6 d6_src d6_in 500
xbuf_d6 d6 d6_in vbuf 0 sg13g2_buf_1
rd7 d7_src d7_in 500
xbuf_d7 d7 d7_in vbuf 0 sg13g2_buf_1
rd8 d8_src d8_in 500
xbuf_d8 d8 d8_in vbuf 0 sg13g2_buf_1
rd9 d9_src d9_in 500
xbuf_d9 d9 d9_in vbuf 0 sg13g2_buf_1
rd10 d10_src d10_in 500
xbuf_d10 d10 d10_in vbuf 0 sg13g2_buf_1
rd11 d11_src d11_in 500
xbuf_d11 d11 d11_in vbuf 0 sg13g2_buf_1
rd12 d12_src d12_in 500
xbuf_d12 d12 d12_in vbuf 0 sg13g2_buf_1
rd13 d13_src d13_in 500
xbuf_d13 d13 d13_in vbuf 0 sg13g2_buf_1
rd14 d14_src d14_in 500
xbuf_d14 d14 d14_in vbuf 0 sg13g2_buf_1
rd15 d15_src d15_in 500
xbuf_d15 d15 d15_in vbuf 0 sg13g2_buf_1

xload_q0 q0_out q0 vbuf 0 sg13g2_buf_1
xcq0 q0 0 cparasitic C=5f
xload_q1 q1_out q1 vbuf 0 sg13g2_buf_1
xcq1 q1 0 cparasitic C=5f
xload_q2 q2_out q2 vbuf 0 sg13g2_buf_1
xcq2 q2 0 cparasitic C=5f
xload_q3 q3_out q3 vbuf 0 sg13g2_buf_1
xcq3 q3 0 cparasitic C=5f
xload_q4 q4_out q4 vbuf 0 sg13g2_buf_1
xcq4 q4 0 cparasitic C=5f
xload_q5 q5_out q5 vbuf 0 sg13g2_buf_1
xcq5 q5 0 cparasitic C=5f
xload_q6 q6_out q6 vbuf 0 sg13g2_buf_1
xcq6 q6 0 cparasitic C=5f
xload_q7 q7_out q7 vbuf 0 sg13g2_buf_1
xcq7 q7 0 cparasitic C=5f
xload_q8 q8_out q8 vbuf 0 sg13g2_buf_1
xcq8 q8 0 cparasitic C=5f
xload_q9 q9_out q9 vbuf 0 sg13g2_buf_1
xcq9 q9 0 cparasitic C=5f
xload_q10 q10_out q10 vbuf 0 sg13g2_buf_1
xcq10 q10 0 cparasitic C=5f
xload_q11 q11_out q11 vbuf 0 sg13g2_buf_1
xcq11 q11 0 cparasitic C=5f
xload_q12 q12_out q12 vbuf 0 sg13g2_buf_1
xcq12 q12 0 cparasitic C=5f
xload_q13 q13_out q13 vbuf 0 sg13g2_buf_1
xcq13 q13 0 cparasitic C=5f
xload_q14 q14_out q14 vbuf 0 sg13g2_buf_1
xcq14 q14 0 cparasitic C=5f
xload_q15 q15_out q15 vbuf 0 sg13g2_buf_1
xcq15 q15 0 cparasitic C=5f

xdut clk rst_n cen wen sleep a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rgnd enkfivetsram

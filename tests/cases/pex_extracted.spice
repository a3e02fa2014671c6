* Test input for tests/pex.test, kept apart from the build folder: output of
* `bin/kosta netlist|layout|pex sc_buffer_1p` (Magic 8.3.629, kit ihp-sg13g2), so that
* a planted case is judged beside the unplanted file it was made from.
* This file: the simulated netlist (build/<v>/pex/<v>.pex.spice), unchanged below this header.
* sc_buffer_1p: RC extraction by Magic of the flattened layout, written by bin/kosta pex.
* Magic's own netlist is sc_buffer_1p.ext.spice beside this file. Changed from it: each rppd
* body node (capacitors only, which ngspice cannot solve) had its capacitors moved half
* to each end of its rppd:
*   body a_9088_n4630# of X5: 4 capacitor(s)
.subckt sc_buffer_1p inp inn out vdd vss ibias
X0 out.t3 Rz.R1.t8 vss.t1 vss.t4 sg13_hv_nmos ad=2.66p pd=14.38u as=2.66p ps=14.38u w=14u l=1.2u
X1 out.t7 Rz.R1.t6 vss.t12 vss.t11 sg13_hv_nmos ad=4.76p pd=28.68u as=2.66p ps=14.38u w=14u l=1.2u
X2 out.t4 ibias.t20 vdd.t18 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X3 Rz.R2 out.t9 cap_cmim l=16u w=16u
X4 M4.G.t1 inn.t2 M7.D0.t0 vdd.t0 sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X5 Rz.R1.t1 Rz.R2.t0 vss.t5 rppd l=20u w=1u
X6 out.t6 ibias.t16 vdd.t22 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X7 M4.G.t6 M4.G.t5 vss.t7 vss.t15 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=3u
X8 vss.t3 M4.G.t8 Rz.R1.t2 vss.t8 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=3u
X9 M7.D0.t3 inp.t1 Rz.R1.t4 vdd.t1 sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X10 out.t11 ibias.t12 vdd.t25 vdd.t11 sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u
X11 out.t0 Rz.R1.t10 vss.t10 vss.t9 sg13_hv_nmos ad=2.66p pd=14.38u as=2.66p ps=14.38u w=14u l=1.2u
X12 M7.D0.t0 inn.t3 M4.G.t0 vdd.t0 sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=1u
X13 out.t10 ibias.t18 vdd.t20 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X14 Rz.R1.t4 inp.t2 M7.D0.t2 vdd.t1 sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X15 out.t2 ibias.t14 vdd.t13 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X16 vdd.t3 ibias.t6 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X17 vdd.t3 ibias.t4 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X18 M7.D0.t6 ibias.t24 vdd.t15 vdd.t9 sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u
X19 vdd.t18 ibias.t21 out.t1 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X20 vdd.t22 ibias.t17 out.t10 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X21 vdd.t3 ibias.t5 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X22 Rz.R1.t0 M4.G.t7 vss.t3 vss.t2 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=3u
X23 vdd.t12 ibias.t23 out.t5 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u
X24 vdd.t4 ibias.t11 vdd.t3 vdd.t2 sg13_hv_pmos ad=10.2p pd=60.68u as=0 ps=0 w=30u l=10u
X25 vdd.t20 ibias.t19 out.t4 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X26 vdd.t3 ibias.t3 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X27 vdd.t8 ibias.t0 ibias.t1 vdd.t7 sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X28 vdd.t13 ibias.t15 out.t6 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X29 M7.D0.t5 ibias.t26 vdd.t10 vdd.t9 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X30 vss.t10 Rz.R1.t11 out.t8 vss.t13 sg13_hv_nmos ad=2.66p pd=14.38u as=4.76p ps=28.68u w=14u l=1.2u
X31 vss.t1 Rz.R1.t9 out.t0 vss.t0 sg13_hv_nmos ad=2.66p pd=14.38u as=2.66p ps=14.38u w=14u l=1.2u
X32 vss.t12 Rz.R1.t7 out.t3 vss.t14 sg13_hv_nmos ad=2.66p pd=14.38u as=2.66p ps=14.38u w=14u l=1.2u
X33 M7.D0.t2 inp.t3 Rz.R1.t3 vdd.t1 sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=1u
X34 vdd.t25 ibias.t13 out.t2 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X35 vdd.t3 ibias.t2 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X36 M7.D0.t1 inn.t1 M4.G.t1 vdd.t0 sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X37 vdd.t3 ibias.t9 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X38 Rz.R1.t5 inp.t0 M7.D0.t3 vdd.t1 sg13_hv_pmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=1u
X39 vdd.t3 ibias.t10 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X40 vdd.t10 ibias.t27 M7.D0.t4 vdd.t9 sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u
X41 M4.G.t2 inn.t0 M7.D0.t1 vdd.t0 sg13_hv_pmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=1u
X42 vdd.t3 ibias.t7 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X43 vdd.t3 ibias.t8 vdd.t3 vdd.t2 sg13_hv_pmos ad=5.7p pd=30.38u as=0 ps=0 w=30u l=10u
X44 vdd.t15 ibias.t25 M7.D0.t5 vdd.t9 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X45 out.t1 ibias.t22 vdd.t12 vdd.t11 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u
X46 vss.t7 M4.G.t3 M4.G.t4 vss.t6 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=3u
C0 M7.D0 inp 2.8848e-15
C1 M4.G inn 3.03227e-15
C2 M7.D0 vdd 7.81744e-15
C3 Rz.R1 inp 2.74097e-15
C4 out M7.D0 4.885e-17
C5 vdd Rz.R1 4.00684e-15
C6 M7.D0 ibias 3.35073e-15
C7 out Rz.R1 6.15468e-15
C8 ibias Rz.R1 1.6128e-16
C9 Rz.R2 Rz.R1 7.987e-17
C10 M7.D0 M4.G 4.73225e-15
C11 M4.G Rz.R1 2.22976e-15
C12 vdd inp 8.16078e-15
C13_end2 Rz.R1 Rz.R2.t0 4.302e-17
C14 out inp 1.72049e-15
C15 out vdd 1.85782e-14
C16 ibias inp 6.246e-17
C17 M7.D0 inn 2.86589e-15
C18 vdd ibias 4.8437e-13
C19 out ibias 1.50654e-14
C20 inn Rz.R1 7.43e-18
C21 vdd Rz.R2 0
C22 out Rz.R2 2.7109e-15
C23 ibias Rz.R2 0
C24 M4.G inp 5.5982e-16
C25 vdd M4.G 4.32559e-15
C26 out M4.G 1.5885e-16
C27 M4.G ibias 1.27957e-15
C28_end1 out Rz.R1.t1 2.4085e-17
C28_end2 out Rz.R2.t0 2.4085e-17
C29 inn inp 1.1806e-16
C30 M7.D0 Rz.R1 6.63108e-15
C31 vdd inn 7.80805e-15
C32_end1 Rz.R2 Rz.R1.t1 9.5575e-17
C33 out inn 0
C34 ibias inn 1.978e-16
R0 out.n6 out.n5 25.5773
R1 out.n8 out.n7 20.7813
R2 out.n6 out.t9 19.5086
R3 out.n0 out.t11 12.2744
R4 out.n10 out.t7 11.6185
R5 out.n5 out 10.9341
R6 out.n4 out 10.9341
R7 out.n3 out 10.9341
R8 out.n2 out 10.9341
R9 out.n1 out 10.9341
R10 out.n0 out 10.9341
R11 out.n8 out 10.6626
R12 out.n9 out 10.5086
R13 out out.n10 10.5086
R14 out.n7 out 7.1879
R15 out.n7 out.n6 4.8823
R16 out.n1 out.n0 1.0477
R17 out.n2 out.n1 1.0477
R18 out.n3 out.n2 1.0477
R19 out.n4 out.n3 1.0477
R20 out.n5 out.n4 1.0477
R21 out.n10 out.n9 0.6957
R22 out.n9 out.n8 0.5417
R23 out out.t8 0.415134
R24 out out.t0 0.415134
R25 out out.t3 0.415134
R26 out out.t5 0.293603
R27 out out.t1 0.293603
R28 out out.t4 0.293603
R29 out out.t10 0.293603
R30 out out.t6 0.293603
R31 out out.t2 0.293603
R32 out.t9 out 0.0419419
R33 ibias.n58 ibias.n25 37.2947
R34 ibias.n68 ibias.t0 33.5999
R35 ibias ibias.n69 30.5998
R36 ibias.n58 ibias.n57 28.3029
R37 ibias.n67 ibias.n66 28.3029
R38 ibias.n69 ibias 6.8293
R39 ibias.n8 ibias.n7 5.43764
R40 ibias.n13 ibias.n7 5.43764
R41 ibias.n13 ibias.n5 5.43764
R42 ibias.n17 ibias.n5 5.43764
R43 ibias.n17 ibias.n3 5.43764
R44 ibias.n21 ibias.n3 5.43764
R45 ibias.n21 ibias.n1 5.43764
R46 ibias.n24 ibias.n1 5.43764
R47 ibias.n67 ibias.n58 3.6701
R48 ibias.n36 ibias.t12 3.58223
R49 ibias.n61 ibias.t24 3.58223
R50 ibias.n9 ibias.n6 3.37632
R51 ibias.n23 ibias.n22 3.37632
R52 ibias.n11 ibias.n10 3.37632
R53 ibias.n14 ibias.n6 3.23222
R54 ibias.n15 ibias.n14 3.23222
R55 ibias.n16 ibias.n15 3.23222
R56 ibias.n16 ibias.n2 3.23222
R57 ibias.n22 ibias.n2 3.23222
R58 ibias.n12 ibias.n11 3.23222
R59 ibias.n12 ibias.n4 3.23222
R60 ibias.n18 ibias.n4 3.23222
R61 ibias.n19 ibias.n18 3.23222
R62 ibias.n20 ibias.n19 3.23222
R63 ibias.n20 ibias.n0 3.23222
R64 ibias.n25 ibias.n0 3.23222
R65 ibias.t23 ibias 3.0005
R66 ibias ibias.t13 3.0005
R67 ibias ibias.t14 3.0005
R68 ibias.t15 ibias 3.0005
R69 ibias.t16 ibias 3.0005
R70 ibias ibias.t17 3.0005
R71 ibias ibias.t18 3.0005
R72 ibias.t19 ibias 3.0005
R73 ibias.t20 ibias 3.0005
R74 ibias ibias.t21 3.0005
R75 ibias ibias.t22 3.0005
R76 ibias.t12 ibias 3.0005
R77 ibias.t13 ibias.n37 3.0005
R78 ibias.t14 ibias.n35 3.0005
R79 ibias.n41 ibias.t15 3.0005
R80 ibias.n33 ibias.t16 3.0005
R81 ibias.t17 ibias.n45 3.0005
R82 ibias.t18 ibias.n31 3.0005
R83 ibias.n49 ibias.t19 3.0005
R84 ibias.n29 ibias.t20 3.0005
R85 ibias.t21 ibias.n53 3.0005
R86 ibias.t22 ibias.n27 3.0005
R87 ibias.n56 ibias.t23 3.0005
R88 ibias.t27 ibias 3.0005
R89 ibias ibias.t25 3.0005
R90 ibias ibias.t26 3.0005
R91 ibias.t24 ibias 3.0005
R92 ibias.t25 ibias.n62 3.0005
R93 ibias.t26 ibias.n60 3.0005
R94 ibias.n65 ibias.t27 3.0005
R95 ibias.t0 ibias 3.0005
R96 ibias.n64 ibias.n63 2.90364
R97 ibias.n10 ibias.t2 2.60026
R98 ibias.n57 ibias.n56 2.29753
R99 ibias.n66 ibias.n65 2.29753
R100 ibias.n54 ibias 2.2505
R101 ibias ibias.n48 2.2505
R102 ibias.n46 ibias 2.2505
R103 ibias ibias.n40 2.2505
R104 ibias.n39 ibias 2.2505
R105 ibias ibias.n32 2.2505
R106 ibias.n47 ibias 2.2505
R107 ibias ibias.n28 2.2505
R108 ibias.n35 ibias.n34 2.2505
R109 ibias.n42 ibias.n41 2.2505
R110 ibias.n43 ibias.n33 2.2505
R111 ibias.n45 ibias.n44 2.2505
R112 ibias.n31 ibias.n30 2.2505
R113 ibias.n50 ibias.n49 2.2505
R114 ibias.n51 ibias.n29 2.2505
R115 ibias.n53 ibias.n52 2.2505
R116 ibias.n27 ibias.n26 2.2505
R117 ibias.n60 ibias.n59 2.2505
R118 ibias.n68 ibias.n67 2.0993
R119 ibias ibias.n9 2.08302
R120 ibias ibias.n23 2.08302
R121 ibias.n39 ibias.n38 1.85414
R122 ibias.n55 ibias.n54 1.85414
R123 ibias.n36 ibias.n34 1.85414
R124 ibias.n61 ibias.n59 1.85414
R125 ibias ibias.t1 1.54595
R126 ibias.n37 ibias.n35 1.24717
R127 ibias.n41 ibias.n35 1.24717
R128 ibias.n41 ibias.n33 1.24717
R129 ibias.n45 ibias.n33 1.24717
R130 ibias.n45 ibias.n31 1.24717
R131 ibias.n49 ibias.n31 1.24717
R132 ibias.n49 ibias.n29 1.24717
R133 ibias.n53 ibias.n29 1.24717
R134 ibias.n53 ibias.n27 1.24717
R135 ibias.n56 ibias.n27 1.24717
R136 ibias.n62 ibias.n60 1.24717
R137 ibias.n65 ibias.n60 1.24717
R138 ibias.n40 ibias.n39 0.804638
R139 ibias.n40 ibias.n32 0.804638
R140 ibias.n46 ibias.n32 0.804638
R141 ibias.n47 ibias.n46 0.804638
R142 ibias.n48 ibias.n47 0.804638
R143 ibias.n48 ibias.n28 0.804638
R144 ibias.n54 ibias.n28 0.804638
R145 ibias.n42 ibias.n34 0.804638
R146 ibias.n43 ibias.n42 0.804638
R147 ibias.n44 ibias.n43 0.804638
R148 ibias.n44 ibias.n30 0.804638
R149 ibias.n50 ibias.n30 0.804638
R150 ibias.n51 ibias.n50 0.804638
R151 ibias.n52 ibias.n51 0.804638
R152 ibias.n52 ibias.n26 0.804638
R153 ibias.n57 ibias.n26 0.724224
R154 ibias.n66 ibias.n59 0.724224
R155 ibias.n38 ibias 0.582225
R156 ibias ibias.n55 0.582225
R157 ibias.n63 ibias 0.582225
R158 ibias ibias.n64 0.582225
R159 ibias.t2 ibias 0.517741
R160 ibias ibias.t3 0.517741
R161 ibias.t4 ibias 0.517741
R162 ibias ibias.t5 0.517741
R163 ibias ibias.t6 0.517741
R164 ibias.t7 ibias 0.517741
R165 ibias.t8 ibias 0.517741
R166 ibias ibias.t9 0.517741
R167 ibias ibias.t10 0.517741
R168 ibias.t11 ibias 0.517741
R169 ibias.n24 ibias.t11 0.517741
R170 ibias.t3 ibias.n8 0.517741
R171 ibias.n7 ibias.t4 0.517741
R172 ibias.t5 ibias.n13 0.517741
R173 ibias.t6 ibias.n5 0.517741
R174 ibias.n17 ibias.t7 0.517741
R175 ibias.n3 ibias.t8 0.517741
R176 ibias.t9 ibias.n21 0.517741
R177 ibias.t10 ibias.n1 0.517741
R178 ibias.n38 ibias 0.429192
R179 ibias.n55 ibias 0.429192
R180 ibias.n63 ibias 0.429192
R181 ibias.n64 ibias 0.429192
R182 ibias.n37 ibias.n36 0.429192
R183 ibias.n62 ibias.n61 0.429192
R184 ibias ibias.n2 0.3755
R185 ibias.n15 ibias 0.3755
R186 ibias ibias.n6 0.3755
R187 ibias.n14 ibias 0.3755
R188 ibias ibias.n16 0.3755
R189 ibias.n22 ibias 0.3755
R190 ibias.n11 ibias.n7 0.3755
R191 ibias.n13 ibias.n12 0.3755
R192 ibias.n5 ibias.n4 0.3755
R193 ibias.n18 ibias.n17 0.3755
R194 ibias.n19 ibias.n3 0.3755
R195 ibias.n21 ibias.n20 0.3755
R196 ibias.n1 ibias.n0 0.3755
R197 ibias.n25 ibias.n24 0.3755
R198 ibias.n69 ibias.n68 0.3085
R199 ibias.n23 ibias 0.217473
R200 ibias.n9 ibias 0.217473
R201 ibias.n10 ibias.n8 0.217473
R202 inp.n5 inp 34.1461
R203 inp.t0 inp.n6 7.85457
R204 inp.n4 inp.t3 7.85436
R205 inp inp.t0 7.5005
R206 inp inp.t1 7.5005
R207 inp inp.t2 7.5005
R208 inp.t3 inp 7.5005
R209 inp.t1 inp.n1 7.5005
R210 inp.t2 inp.n2 7.5005
R211 inp.n3 inp.n0 4.9044
R212 inp.n6 inp.n5 2.64666
R213 inp.n5 inp.n4 2.22939
R214 inp.n2 inp.n1 0.723357
R215 inp inp.n0 0.354574
R216 inp inp.n3 0.354574
R217 inp.n4 inp.n2 0.319355
R218 inp.n3 inp 0.319173
R219 inp inp.n0 0.319173
R220 inp.n6 inp.n1 0.319173
R221 inn.n5 inn 30.7405
R222 inn.n4 inn.t3 7.85457
R223 inn.t0 inn.n6 7.85457
R224 inn inn.t0 7.5005
R225 inn inn.t1 7.5005
R226 inn inn.t2 7.5005
R227 inn.t3 inn 7.5005
R228 inn.t1 inn.n1 7.5005
R229 inn.t2 inn.n2 7.5005
R230 inn.n3 inn.n0 4.9044
R231 inn.n5 inn.n4 2.51405
R232 inn.n6 inn.n5 2.32197
R233 inn.n2 inn.n1 0.723357
R234 inn inn.n0 0.354574
R235 inn inn.n3 0.354574
R236 inn.n3 inn 0.319173
R237 inn inn.n0 0.319173
R238 inn.n4 inn.n2 0.319173
R239 inn.n6 inn.n1 0.319173
R240 vdd.n1 vdd.n0 46.0628
R241 vdd.n13 vdd.n12 41.042
R242 vdd.n21 vdd.n20 37.9595
R243 vdd.n30 vdd.n29 37.6516
R244 vdd.n28 vdd.n27 37.3486
R245 vdd.n25 vdd.n24 37.0998
R246 vdd.n26 vdd 30.1656
R247 vdd.n11 vdd.n10 25.1666
R248 vdd.n8 vdd.n1 23.7938
R249 vdd.n19 vdd.n18 21.1538
R250 vdd.n23 vdd.n22 20.2738
R251 vdd.n5 vdd 16.3057
R252 vdd.n14 vdd 11.9813
R253 vdd vdd.n8 11.7385
R254 vdd.n7 vdd 11.7385
R255 vdd.n6 vdd 11.7385
R256 vdd.n5 vdd 11.7385
R257 vdd.n10 vdd 11.7385
R258 vdd.n9 vdd 11.7385
R259 vdd vdd.n2 11.7385
R260 vdd.n3 vdd 11.7385
R261 vdd.n4 vdd.n3 11.38
R262 vdd.n22 vdd 11.3442
R263 vdd.n18 vdd 10.9341
R264 vdd.n17 vdd 10.9341
R265 vdd.n16 vdd 10.9341
R266 vdd.n15 vdd 10.9341
R267 vdd.n14 vdd 10.9341
R268 vdd.n22 vdd 10.297
R269 vdd.n6 vdd.n5 4.5677
R270 vdd.n7 vdd.n6 4.5677
R271 vdd.n8 vdd.n7 4.5677
R272 vdd.n3 vdd.n2 4.5677
R273 vdd.n9 vdd.n2 4.5677
R274 vdd.n10 vdd.n9 4.5677
R275 vdd.n13 vdd.n11 2.95114
R276 vdd vdd.t8 1.54595
R277 vdd.n21 vdd.n19 1.33722
R278 vdd.n24 vdd.t7 1.26613
R279 vdd.n29 vdd.n28 1.17794
R280 vdd.n15 vdd.n14 1.0477
R281 vdd.n16 vdd.n15 1.0477
R282 vdd.n17 vdd.n16 1.0477
R283 vdd.n18 vdd.n17 1.0477
R284 vdd.n28 vdd.n26 1.04682
R285 vdd.n27 vdd.t1 0.852177
R286 vdd.n30 vdd.t0 0.798256
R287 vdd.n25 vdd.n23 0.7089
R288 vdd vdd.t10 0.586707
R289 vdd vdd.t15 0.586707
R290 vdd.n29 vdd 0.56986
R291 vdd.n20 vdd.t9 0.543486
R292 vdd vdd.t12 0.293603
R293 vdd vdd.t18 0.293603
R294 vdd vdd.t20 0.293603
R295 vdd vdd.t22 0.293603
R296 vdd vdd.t13 0.293603
R297 vdd vdd.t25 0.293603
R298 vdd.t3 vdd 0.193682
R299 vdd.t3 vdd 0.193682
R300 vdd.t3 vdd 0.193682
R301 vdd.t3 vdd 0.193682
R302 vdd.t3 vdd 0.193682
R303 vdd vdd.t4 0.193682
R304 vdd vdd.t3 0.193682
R305 vdd.t3 vdd 0.193682
R306 vdd.t3 vdd 0.193682
R307 vdd.n12 vdd.t11 0.163615
R308 vdd.n24 vdd 0.157824
R309 vdd vdd.n30 0.141257
R310 vdd.n19 vdd.n13 0.13162
R311 vdd.n23 vdd.n21 0.13162
R312 vdd.n26 vdd.n25 0.13162
R313 vdd.t3 vdd.n4 0.113108
R314 vdd.n20 vdd 0.110939
R315 vdd.n12 vdd 0.0931403
R316 vdd.n27 vdd 0.0873357
R317 vdd.n4 vdd 0.0807609
R318 vdd.n11 vdd.n1 0.0621
R319 vdd.n0 vdd 0.0416873
R320 vdd.n0 vdd.t2 0.0379659
R321 vss.n11 vss.n1 11890.9
R322 vss.n19 vss.n11 9600
R323 vss.n40 vss.n2 7569
R324 vss.n21 vss.n2 6767.61
R325 vss.n34 vss.n2 6767.61
R326 vss.n11 vss.n2 2479.21
R327 vss.n41 vss.n40 2265.68
R328 vss.n40 vss.n39 1301.14
R329 vss.n38 vss.n37 471.183
R330 vss.n21 vss.n4 312.908
R331 vss.n20 vss.n19 264.408
R332 vss.n13 vss.n1 208.083
R333 vss.t2 vss.n22 172.1
R334 vss.t8 vss.n20 172.1
R335 vss.n18 vss.t15 172.1
R336 vss.t6 vss.n13 172.1
R337 vss.n19 vss.n18 167.405
R338 vss.n23 vss.t2 132.203
R339 vss.n23 vss.t8 132.203
R340 vss.n16 vss.t15 132.203
R341 vss.n16 vss.t6 132.203
R342 vss.t14 vss.t11 123.599
R343 vss.t4 vss.t14 123.599
R344 vss.t0 vss.t9 123.599
R345 vss.t9 vss.t13 123.599
R346 vss.n22 vss.n21 118.906
R347 vss.n37 vss.t11 101.695
R348 vss.t13 vss.n4 101.695
R349 vss.n35 vss.t0 61.7997
R350 vss.n41 vss.n1 47.0161
R351 vss.n34 vss.t4 39.1139
R352 vss.n31 vss.n8 38.0057
R353 vss.n27 vss.n26 36.6488
R354 vss.n32 vss.n31 36.6488
R355 vss.n14 vss.n0 36.6488
R356 vss vss.n43 31.1803
R357 vss.n9 vss 30.7843
R358 vss.n42 vss.n41 23.9325
R359 vss.n35 vss.n34 22.6863
R360 vss.n30 vss.n29 22.138
R361 vss.n28 vss 11.2038
R362 vss.n29 vss 10.5086
R363 vss.n28 vss 10.5086
R364 vss.n33 vss 9.12906
R365 vss vss.n6 8.22987
R366 vss.n8 vss.n6 7.75605
R367 vss.n32 vss.n5 7.27336
R368 vss vss.n10 5.75872
R369 vss.n15 vss 5.75872
R370 vss.n26 vss.n25 5.11302
R371 vss.n14 vss.n12 4.63177
R372 vss.n39 vss.t5 4.03132
R373 vss.t5 vss.n38 4.03132
R374 vss.n8 vss.n7 3.07311
R375 vss.n7 vss 2.80356
R376 vss.n33 vss.n32 2.17876
R377 vss.n15 vss.n14 1.52919
R378 vss.n9 vss.n0 1.16298
R379 vss.n26 vss.n10 1.04794
R380 vss vss.t3 1.0005
R381 vss vss.t7 1.0005
R382 vss.n30 vss.n27 0.94298
R383 vss.n24 vss.n22 0.895237
R384 vss.n24 vss.n20 0.895237
R385 vss.n17 vss.n13 0.895237
R386 vss.n18 vss.n17 0.895237
R387 vss.n29 vss.n28 0.6957
R388 vss.n25 vss 0.607389
R389 vss vss.n12 0.607389
R390 vss vss.n5 0.528217
R391 vss vss.t10 0.415134
R392 vss vss.t1 0.415134
R393 vss vss.t12 0.415134
R394 vss.n24 vss.n23 0.406012
R395 vss.n17 vss.n16 0.405262
R396 vss.n37 vss.n36 0.395849
R397 vss.n36 vss.n4 0.395849
R398 vss.n43 vss.n42 0.33226
R399 vss.n36 vss.n35 0.294353
R400 vss.n6 vss.n3 0.270341
R401 vss.n31 vss.n30 0.19322
R402 vss.n43 vss.n0 0.16682
R403 vss.n42 vss 0.1413
R404 vss.n24 vss.n10 0.107646
R405 vss.n25 vss.n24 0.107646
R406 vss.n17 vss.n12 0.107646
R407 vss.n17 vss.n15 0.107646
R408 vss.n27 vss.n9 0.07002
R409 vss.n7 vss.n3 0.0311639
R410 vss.n36 vss.n33 0.02476
R411 vss.n36 vss.n5 0.02476
R412 vss.n39 vss.n3 0.0141155
R413 vss.n38 vss.n3 0.0141155
R414 Rz.R2.t0 Rz.R2 5.0005
R415 Rz.R1.t1 Rz.R1 5.0005
R416 Rz.R1 Rz.R1.n0 37.0485
R417 Rz.R1.n14 Rz.R1.n16 23.0348
R418 Rz.R1.n0 Rz.R1.n14 3.1465
R419 Rz.R1.n16 Rz.R1.n17 0.6077
R420 Rz.R1.n17 Rz.R1.t5 11.4835
R421 Rz.R1 Rz.R1.n17 10.3906
R422 Rz.R1.t4 Rz.R1 0.486214
R423 Rz.R1 Rz.R1.n16 10.3906
R424 Rz.R1.t3 Rz.R1 0.486214
R425 Rz.R1.n14 Rz.R1.n15 20.6053
R426 Rz.R1.n15 Rz.R1.t0 12.6887
R427 Rz.R1 Rz.R1.n15 10.3775
R428 Rz.R1.t2 Rz.R1 1.0005
R429 Rz.R1.n0 Rz.R1.n13 29.004
R430 Rz.R1 Rz.R1.n1 4.5005
R431 Rz.R1.n13 Rz.R1.n1 0.31639
R432 Rz.R1 Rz.R1.n2 4.5005
R433 Rz.R1.n1 Rz.R1.n2 0.561879
R434 Rz.R1 Rz.R1.n3 4.5005
R435 Rz.R1.n2 Rz.R1.n3 0.561879
R436 Rz.R1 Rz.R1.n4 0.359484
R437 Rz.R1.n3 Rz.R1.n4 2.75472
R438 Rz.R1.t10 Rz.R1 5.0005
R439 Rz.R1.t9 Rz.R1 5.0005
R440 Rz.R1.t8 Rz.R1 5.0005
R441 Rz.R1.t7 Rz.R1 5.0005
R442 Rz.R1.t6 Rz.R1 5.0005
R443 Rz.R1.t11 Rz.R1 5.0005
R444 Rz.R1.n4 Rz.R1 0.404205
R445 Rz.R1.t10 Rz.R1.n6 5.0005
R446 Rz.R1.t9 Rz.R1.n7 5.0005
R447 Rz.R1.n7 Rz.R1.n8 4.5005
R448 Rz.R1.t8 Rz.R1.n9 5.0005
R449 Rz.R1.t7 Rz.R1.n10 5.0005
R450 Rz.R1.n9 Rz.R1.n12 4.5005
R451 Rz.R1.n6 Rz.R1.n5 0.359484
R452 Rz.R1.t11 Rz.R1.n5 5.4042
R453 Rz.R1.n6 Rz.R1.n7 0.828119
R454 Rz.R1.n7 Rz.R1.n9 0.828119
R455 Rz.R1.n9 Rz.R1.n10 0.828119
R456 Rz.R1.n10 Rz.R1.n11 0.359484
R457 Rz.R1.n5 Rz.R1.n8 2.75472
R458 Rz.R1.n8 Rz.R1.n12 0.561879
R459 Rz.R1.n12 Rz.R1.n11 2.75472
R460 Rz.R1.n11 Rz.R1.t6 5.4042
R461 Rz.R1 Rz.R1.n13 4.66891
R462 M7.D0.t5 M7.D0 0.586707
R463 M7.D0 M7.D0.n4 10.297
R464 M7.D0.n4 M7.D0.n0 1.0477
R465 M7.D0.n4 M7.D0.t6 11.9304
R466 M7.D0.n1 M7.D0.n3 23.8378
R467 M7.D0.n0 M7.D0.n1 26.9384
R468 M7.D0.n3 M7.D0 10.9714
R469 M7.D0.t1 M7.D0 0.486214
R470 M7.D0.n3 M7.D0 10.417
R471 M7.D0.t0 M7.D0 0.486214
R472 M7.D0.n1 M7.D0.n2 21.3738
R473 M7.D0.n2 M7.D0 10.9978
R474 M7.D0.t3 M7.D0 0.486214
R475 M7.D0.n2 M7.D0 10.3906
R476 M7.D0.t2 M7.D0 0.486214
R477 M7.D0 M7.D0.n0 10.297
R478 M7.D0.t4 M7.D0 0.586707
R479 M4.G.t2 M4.G.n6 11.4835
R480 M4.G.n6 M4.G.n0 0.6077
R481 M4.G M4.G.n6 10.3906
R482 M4.G M4.G.t1 0.486214
R483 M4.G.n0 M4.G.n4 22.2604
R484 M4.G.n4 M4.G.n2 0.3305
R485 M4.G.n2 M4.G.n1 33.1195
R486 M4.G.n4 M4.G.n5 21.3973
R487 M4.G.n5 M4.G.t6 12.5347
R488 M4.G M4.G.n5 10.5315
R489 M4.G.t4 M4.G 1.0005
R490 M4.G.n2 M4.G.n3 30.3957
R491 M4.G.t5 M4.G 1.8755
R492 M4.G.t3 M4.G 1.8755
R493 M4.G.n3 M4.G 0.687625
R494 M4.G.t3 M4.G.t5 4.94677
R495 M4.G M4.G.n3 0.506099
R496 M4.G M4.G.n1 0.418714
R497 M4.G.t7 M4.G 1.8755
R498 M4.G.t8 M4.G 1.8755
R499 M4.G.n1 M4.G 0.778555
R500 M4.G.t8 M4.G.t7 4.94677
R501 M4.G M4.G.n0 10.3906
R502 M4.G.t0 M4.G 0.486214
C35 out vss 1.85638e-14
C36 ibias vss 1.80798e-14
C37 inp vss 1.14736e-15
C38 inn vss 9.3257e-16
C39 Rz.R2 vss 4.78274e-15
C40_end1 vss Rz.R1.t1 2.13905e-15
C40_end2 vss Rz.R2.t0 2.13905e-15
C41 Rz.R1 vss 2.61207e-14
C42 M7.D0 vss 1.58699e-15
C43 M4.G vss 2.41977e-14
.ends sc_buffer_1p

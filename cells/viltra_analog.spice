* ==============================================================================
* viltra_analog.spice  Analog half of the macro and its interface cells
* ==============================================================================

.subckt viltra_analog VDD VSS CLK EN LAUNCH PRE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 TRIM0 TRIM1 TRIM2 DEC CLKI

* interface cells
XBCLK  CLKI  CLK   VDD VSS sg13g2_buf_2
XICLK  CLKB  CLKI  VDD VSS sg13g2_inv_1
XBEN   ENI   EN    VDD VSS sg13g2_buf_1
XBPRE  PREI  PRE   VDD VSS sg13g2_buf_1
XILINE LINEIN LAUNCH VDD VSS sg13g2_inv_2
* FLUSH rises with the end of a launch and clears every cell of both lines
XIFLSH FLUSH  LAUNCH VDD VSS sg13g2_inv_2

* DEC is held low in PD, where Q floats with VDDL
XDEC   DEC   Q ENI  VDD VSS sg13g2_and2_1

* bias and switched rails
XBIAS  VDD VSS ENI TRIM0 TRIM1 TRIM2 VBP VBPC viltra_bias
XSW    VDD VSS ENI LAUNCH VDDL VSSL viltra_switch

* lines, tap tree and comparator
XCOARSE VDD VDDL VSS VSSL VBP VBPC FLUSH LINEIN CO viltra_coarse_line
XFINE   VDD VDDL VSS VSSL VBP VBPC FLUSH CO SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139 T140 T141 T142 T143 T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159 T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175 T176 T177 T178 T179 T180 T181 T182 T183 T184 T185 T186 T187 T188 T189 T190 T191 T192 T193 T194 T195 T196 T197 T198 T199 T200 T201 T202 T203 T204 T205 T206 T207 T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221 T222 T223 T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239 T240 T241 T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255 viltra_fine_line
XMUX    VDDL VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139 T140 T141 T142 T143 T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159 T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175 T176 T177 T178 T179 T180 T181 T182 T183 T184 T185 T186 T187 T188 T189 T190 T191 T192 T193 T194 T195 T196 T197 T198 T199 T200 T201 T202 T203 T204 T205 T206 T207 T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221 T222 T223 T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239 T240 T241 T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255 DLY viltra_mux
XSAFF   VDDL VSS DLY CLKI CLKB PREI Q QB viltra_saff

* wire loads: bias and flush lines across the line array, clock to the SAFF and the control
XWVBP   VBP    VSS cparasitic c=1p
XWVBPC  VBPC   VSS cparasitic c=1p
XWCLK   CLKI   VSS cparasitic c=60f
XWLINE  LINEIN VSS cparasitic c=20f
XWFLSH  FLUSH  VSS cparasitic c=100f
XWDLY   DLY    VSS cparasitic c=20f

.ends viltra_analog

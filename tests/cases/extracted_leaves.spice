* Drawn ladder, divider and amplifier as Magic extracted them, devices only
.subckt aaf_ladder IN N1 N2 N3 OUT VSS
X0 N1 VSS cap_cmim l=40.83u w=40.83u
X1 N2 OUT cap_cmim l=40.83u w=40.83u
X2 VSS VSS cap_cmim l=40.83u w=40.83u
X3 N1 VSS cap_cmim l=40.83u w=40.83u
X4 VSS VSS cap_cmim l=40.83u w=40.83u
X5 net_96_n33_5 net_94_n67_1 VSS rppd l=33.17u w=1u b=0
X6 VSS VSS cap_cmim l=40.83u w=40.83u
X7 N2 OUT cap_cmim l=40.83u w=40.83u
X8 VSS VSS cap_cmim l=40.83u w=40.83u
X9 net_104_n33_5 net_106_n67_1 VSS rppd l=33.17u w=1u b=0
X10 N1 VSS cap_cmim l=40.83u w=40.83u
X11 N1 VSS cap_cmim l=40.83u w=40.83u
X12 VSS VSS cap_cmim l=40.83u w=40.83u
X13 net_48_n33_5 net_46_n67_1 VSS rppd l=33.17u w=1u b=0
X14 N2 OUT cap_cmim l=40.83u w=40.83u
X15 net_68_n33_5 N2 VSS rppd l=33.17u w=1u b=0
X16 VSS VSS cap_cmim l=40.83u w=40.83u
X17 net_52_n33_5 net_54_n67_1 VSS rppd l=33.17u w=1u b=0
X18 N1 VSS cap_cmim l=40.83u w=40.83u
X19 net_20_n33_5 net_22_n67_1 VSS rppd l=33.17u w=1u b=0
X20 N1 VSS cap_cmim l=40.83u w=40.83u
X21 N2 OUT cap_cmim l=40.83u w=40.83u
X22 N1 VSS cap_cmim l=40.83u w=40.83u
X23 N1 VSS cap_cmim l=40.83u w=40.83u
X24 N3 VSS cap_cmim l=40.83u w=40.83u
X25 VSS VSS cap_cmim l=40.83u w=40.83u
X26 VSS VSS cap_cmim l=40.83u w=40.83u
X27 N1 VSS cap_cmim l=40.83u w=40.83u
X28 N3 VSS cap_cmim l=40.83u w=40.83u
X29 N2 OUT cap_cmim l=40.83u w=40.83u
X30 N1 VSS cap_cmim l=40.83u w=40.83u
X31 N1 VSS cap_cmim l=40.83u w=40.83u
X32 VSS VSS cap_cmim l=40.83u w=40.83u
X33 N1 VSS cap_cmim l=40.83u w=40.83u
X34 N1 VSS cap_cmim l=40.83u w=40.83u
X35 net_76_n33_5 net_78_n67_1 VSS rppd l=33.17u w=1u b=0
X36 N3 VSS cap_cmim l=40.83u w=40.83u
X37 VSS VSS cap_cmim l=40.83u w=40.83u
X38 N2 OUT cap_cmim l=40.83u w=40.83u
X39 net_44_n33_5 net_46_n67_1 VSS rppd l=33.17u w=1u b=0
X40 N1 VSS cap_cmim l=40.83u w=40.83u
X41 VSS VSS cap_cmim l=40.83u w=40.83u
X42 N2 OUT cap_cmim l=40.83u w=40.83u
X43 N1 VSS cap_cmim l=40.83u w=40.83u
X44 net_52_n33_5 net_50_n67_1 VSS rppd l=33.17u w=1u b=0
X45 N1 VSS cap_cmim l=40.83u w=40.83u
X46 net_20_n33_5 net_18_n67_1 VSS rppd l=33.17u w=1u b=0
X47 N2 OUT cap_cmim l=40.83u w=40.83u
X48 N3 VSS cap_cmim l=40.83u w=40.83u
X49 N1 VSS cap_cmim l=40.83u w=40.83u
X50 N2 OUT cap_cmim l=40.83u w=40.83u
X51 N2 OUT cap_cmim l=40.83u w=40.83u
X52 VSS VSS cap_cmim l=40.83u w=40.83u
X53 VSS VSS VSS rppd l=33.17u w=1u b=0
X54 N3 VSS cap_cmim l=40.83u w=40.83u
X55 N1 VSS cap_cmim l=40.83u w=40.83u
X56 N1 VSS cap_cmim l=40.83u w=40.83u
X57 N2 OUT cap_cmim l=40.83u w=40.83u
X58 N1 VSS cap_cmim l=40.83u w=40.83u
X59 net_76_n33_5 N2 VSS rppd l=33.17u w=1u b=0
X60 N1 VSS cap_cmim l=40.83u w=40.83u
X61 net_28_n33_5 net_26_n67_1 VSS rppd l=33.17u w=1u b=0
X62 N3 VSS cap_cmim l=40.83u w=40.83u
X63 net_48_n33_5 net_50_n67_1 VSS rppd l=33.17u w=1u b=0
X64 VSS VSS cap_cmim l=40.83u w=40.83u
X65 N2 OUT cap_cmim l=40.83u w=40.83u
X66 N1 VSS cap_cmim l=40.83u w=40.83u
X67 VSS VSS cap_cmim l=40.83u w=40.83u
X68 N1 VSS cap_cmim l=40.83u w=40.83u
X69 N2 OUT cap_cmim l=40.83u w=40.83u
X70 N1 VSS cap_cmim l=40.83u w=40.83u
X71 N1 VSS cap_cmim l=40.83u w=40.83u
X72 N3 VSS cap_cmim l=40.83u w=40.83u
X73 N3 VSS cap_cmim l=40.83u w=40.83u
X74 VSS VSS cap_cmim l=40.83u w=40.83u
X75 VSS VSS cap_cmim l=40.83u w=40.83u
X76 N1 VSS cap_cmim l=40.83u w=40.83u
X77 net_84_n33_5 net_82_n67_1 VSS rppd l=33.17u w=1u b=0
X78 net_108_n33_5 N3 VSS rppd l=33.17u w=1u b=0
X79 N2 OUT cap_cmim l=40.83u w=40.83u
X80 N1 VSS cap_cmim l=40.83u w=40.83u
X81 N2 OUT cap_cmim l=40.83u w=40.83u
X82 VSS VSS cap_cmim l=40.83u w=40.83u
X83 N2 OUT cap_cmim l=40.83u w=40.83u
X84 net_56_n33_5 net_58_n67_1 VSS rppd l=33.17u w=1u b=0
X85 VSS VSS cap_cmim l=40.83u w=40.83u
X86 N1 VSS cap_cmim l=40.83u w=40.83u
X87 VSS VSS cap_cmim l=40.83u w=40.83u
X88 net_24_n33_5 net_26_n67_1 VSS rppd l=33.17u w=1u b=0
X89 N1 VSS cap_cmim l=40.83u w=40.83u
X90 VSS VSS cap_cmim l=40.83u w=40.83u
X91 VSS VSS cap_cmim l=40.83u w=40.83u
X92 N1 VSS cap_cmim l=40.83u w=40.83u
X93 N1 VSS cap_cmim l=40.83u w=40.83u
X94 VSS VSS cap_cmim l=40.83u w=40.83u
X95 N1 VSS cap_cmim l=40.83u w=40.83u
X96 N2 OUT cap_cmim l=40.83u w=40.83u
X97 N2 OUT cap_cmim l=40.83u w=40.83u
X98 net_80_n33_5 net_82_n67_1 VSS rppd l=33.17u w=1u b=0
X99 N1 VSS cap_cmim l=40.83u w=40.83u
X100 N1 VSS cap_cmim l=40.83u w=40.83u
X101 N1 VSS cap_cmim l=40.83u w=40.83u
X102 N3 VSS cap_cmim l=40.83u w=40.83u
X103 N3 VSS cap_cmim l=40.83u w=40.83u
X104 VSS VSS VSS rppd l=33.17u w=1u b=0
X105 N3 VSS cap_cmim l=40.83u w=40.83u
X106 N1 VSS cap_cmim l=40.83u w=40.83u
X107 N1 VSS cap_cmim l=40.83u w=40.83u
X108 net_56_n33_5 net_54_n67_1 VSS rppd l=33.17u w=1u b=0
X109 N1 VSS cap_cmim l=40.83u w=40.83u
X110 N2 OUT cap_cmim l=40.83u w=40.83u
X111 N1 VSS cap_cmim l=40.83u w=40.83u
X112 N2 OUT cap_cmim l=40.83u w=40.83u
X113 N1 VSS cap_cmim l=40.83u w=40.83u
X114 N2 OUT cap_cmim l=40.83u w=40.83u
X115 VSS VSS cap_cmim l=40.83u w=40.83u
X116 VSS VSS cap_cmim l=40.83u w=40.83u
X117 N2 OUT cap_cmim l=40.83u w=40.83u
X118 N1 VSS cap_cmim l=40.83u w=40.83u
X119 N1 VSS cap_cmim l=40.83u w=40.83u
X120 net_80_n33_5 net_78_n67_1 VSS rppd l=33.17u w=1u b=0
X121 N1 VSS cap_cmim l=40.83u w=40.83u
X122 N3 VSS cap_cmim l=40.83u w=40.83u
X123 net_64_n33_5 net_62_n67_1 VSS rppd l=33.17u w=1u b=0
X124 VSS VSS VSS rppd l=33.17u w=1u b=0
X125 N1 VSS cap_cmim l=40.83u w=40.83u
X126 N1 VSS cap_cmim l=40.83u w=40.83u
X127 N2 OUT cap_cmim l=40.83u w=40.83u
X128 VSS VSS cap_cmim l=40.83u w=40.83u
X129 N1 VSS cap_cmim l=40.83u w=40.83u
X130 N2 OUT cap_cmim l=40.83u w=40.83u
X131 N3 VSS cap_cmim l=40.83u w=40.83u
X132 N1 VSS cap_cmim l=40.83u w=40.83u
X133 N1 VSS cap_cmim l=40.83u w=40.83u
X134 N2 OUT cap_cmim l=40.83u w=40.83u
X135 N1 VSS cap_cmim l=40.83u w=40.83u
X136 net_88_n33_5 net_86_n67_1 VSS rppd l=33.17u w=1u b=0
X137 VSS VSS cap_cmim l=40.83u w=40.83u
X138 N2 OUT cap_cmim l=40.83u w=40.83u
X139 VSS VSS cap_cmim l=40.83u w=40.83u
X140 VSS VSS cap_cmim l=40.83u w=40.83u
X141 N1 VSS cap_cmim l=40.83u w=40.83u
X142 VSS VSS cap_cmim l=40.83u w=40.83u
X143 N1 VSS cap_cmim l=40.83u w=40.83u
X144 net_60_n33_5 net_62_n67_1 VSS rppd l=33.17u w=1u b=0
X145 N1 VSS cap_cmim l=40.83u w=40.83u
X146 VSS VSS cap_cmim l=40.83u w=40.83u
X147 N1 VSS cap_cmim l=40.83u w=40.83u
X148 VSS VSS cap_cmim l=40.83u w=40.83u
X149 net_28_n33_5 N1 VSS rppd l=33.17u w=1u b=0
X150 N1 VSS cap_cmim l=40.83u w=40.83u
X151 net_12_n33_5 net_14_n67_1 VSS rppd l=33.17u w=1u b=0
X152 N2 OUT cap_cmim l=40.83u w=40.83u
X153 N1 VSS cap_cmim l=40.83u w=40.83u
X154 N1 VSS cap_cmim l=40.83u w=40.83u
X155 N2 OUT cap_cmim l=40.83u w=40.83u
X156 N3 VSS cap_cmim l=40.83u w=40.83u
X157 N1 VSS cap_cmim l=40.83u w=40.83u
X158 N3 VSS cap_cmim l=40.83u w=40.83u
X159 N1 VSS cap_cmim l=40.83u w=40.83u
X160 N1 VSS cap_cmim l=40.83u w=40.83u
X161 VSS VSS cap_cmim l=40.83u w=40.83u
X162 VSS VSS cap_cmim l=40.83u w=40.83u
X163 VSS VSS cap_cmim l=40.83u w=40.83u
X164 net_84_n33_5 net_86_n67_1 VSS rppd l=33.17u w=1u b=0
X165 N2 OUT cap_cmim l=40.83u w=40.83u
X166 N1 VSS cap_cmim l=40.83u w=40.83u
X167 VSS VSS cap_cmim l=40.83u w=40.83u
X168 N2 OUT cap_cmim l=40.83u w=40.83u
X169 net_36_n33_5 net_38_n67_1 VSS rppd l=33.17u w=1u b=0
X170 VSS VSS cap_cmim l=40.83u w=40.83u
X171 net_60_n33_5 net_58_n67_1 VSS rppd l=33.17u w=1u b=0
X172 N1 VSS cap_cmim l=40.83u w=40.83u
X173 N2 OUT cap_cmim l=40.83u w=40.83u
X174 VSS VSS cap_cmim l=40.83u w=40.83u
X175 N2 OUT cap_cmim l=40.83u w=40.83u
X176 N2 OUT cap_cmim l=40.83u w=40.83u
X177 net_12_n33_5 IN VSS rppd l=33.17u w=1u b=0
X178 N1 VSS cap_cmim l=40.83u w=40.83u
X179 N1 VSS cap_cmim l=40.83u w=40.83u
X180 N3 VSS cap_cmim l=40.83u w=40.83u
X181 N1 VSS cap_cmim l=40.83u w=40.83u
X182 N1 VSS cap_cmim l=40.83u w=40.83u
X183 N3 VSS cap_cmim l=40.83u w=40.83u
X184 VSS VSS cap_cmim l=40.83u w=40.83u
X185 N1 VSS cap_cmim l=40.83u w=40.83u
X186 net_92_n33_5 net_94_n67_1 VSS rppd l=33.17u w=1u b=0
X187 N2 OUT cap_cmim l=40.83u w=40.83u
X188 N1 VSS cap_cmim l=40.83u w=40.83u
X189 net_104_n33_5 net_102_n67_1 VSS rppd l=33.17u w=1u b=0
X190 N1 VSS cap_cmim l=40.83u w=40.83u
X191 N2 OUT cap_cmim l=40.83u w=40.83u
X192 VSS VSS cap_cmim l=40.83u w=40.83u
X193 VSS VSS cap_cmim l=40.83u w=40.83u
X194 net_68_n33_5 net_66_n67_1 VSS rppd l=33.17u w=1u b=0
X195 N1 VSS cap_cmim l=40.83u w=40.83u
X196 net_36_n33_5 N1 VSS rppd l=33.17u w=1u b=0
X197 VSS VSS cap_cmim l=40.83u w=40.83u
X198 VSS VSS cap_cmim l=40.83u w=40.83u
X199 VSS VSS cap_cmim l=40.83u w=40.83u
X200 N1 VSS cap_cmim l=40.83u w=40.83u
X201 N1 VSS cap_cmim l=40.83u w=40.83u
X202 VSS VSS VSS rppd l=33.17u w=1u b=0
X203 N1 VSS cap_cmim l=40.83u w=40.83u
X204 N3 VSS cap_cmim l=40.83u w=40.83u
X205 VSS VSS cap_cmim l=40.83u w=40.83u
X206 VSS VSS cap_cmim l=40.83u w=40.83u
X207 N3 VSS cap_cmim l=40.83u w=40.83u
X208 N1 VSS cap_cmim l=40.83u w=40.83u
X209 N2 OUT cap_cmim l=40.83u w=40.83u
X210 N2 OUT cap_cmim l=40.83u w=40.83u
X211 N2 OUT cap_cmim l=40.83u w=40.83u
X212 net_92_n33_5 net_90_n67_1 VSS rppd l=33.17u w=1u b=0
X213 net_100_n33_5 net_102_n67_1 VSS rppd l=33.17u w=1u b=0
X214 VSS VSS cap_cmim l=40.83u w=40.83u
X215 N1 VSS cap_cmim l=40.83u w=40.83u
X216 N2 OUT cap_cmim l=40.83u w=40.83u
X217 net_44_n33_5 net_42_n67_1 VSS rppd l=33.17u w=1u b=0
X218 N1 VSS cap_cmim l=40.83u w=40.83u
X219 N1 VSS cap_cmim l=40.83u w=40.83u
X220 net_64_n33_5 net_66_n67_1 VSS rppd l=33.17u w=1u b=0
X221 VSS VSS cap_cmim l=40.83u w=40.83u
X222 N2 OUT cap_cmim l=40.83u w=40.83u
X223 N1 VSS cap_cmim l=40.83u w=40.83u
X224 N1 VSS cap_cmim l=40.83u w=40.83u
X225 net_16_n33_5 net_18_n67_1 VSS rppd l=33.17u w=1u b=0
X226 VSS VSS cap_cmim l=40.83u w=40.83u
X227 N1 VSS cap_cmim l=40.83u w=40.83u
X228 VSS VSS cap_cmim l=40.83u w=40.83u
X229 VSS VSS cap_cmim l=40.83u w=40.83u
X230 N1 VSS cap_cmim l=40.83u w=40.83u
X231 N1 VSS cap_cmim l=40.83u w=40.83u
X232 N1 VSS cap_cmim l=40.83u w=40.83u
X233 VSS VSS cap_cmim l=40.83u w=40.83u
X234 VSS VSS cap_cmim l=40.83u w=40.83u
X235 N1 VSS cap_cmim l=40.83u w=40.83u
X236 net_88_n33_5 net_90_n67_1 VSS rppd l=33.17u w=1u b=0
X237 net_100_n33_5 net_98_n67_1 VSS rppd l=33.17u w=1u b=0
X238 N2 OUT cap_cmim l=40.83u w=40.83u
X239 N1 VSS cap_cmim l=40.83u w=40.83u
X240 VSS VSS VSS rppd l=33.17u w=1u b=0
X241 N2 OUT cap_cmim l=40.83u w=40.83u
X242 N1 VSS cap_cmim l=40.83u w=40.83u
X243 N3 VSS cap_cmim l=40.83u w=40.83u
X244 N1 VSS cap_cmim l=40.83u w=40.83u
X245 net_40_n33_5 net_42_n67_1 VSS rppd l=33.17u w=1u b=0
X246 N2 OUT cap_cmim l=40.83u w=40.83u
X247 N3 VSS cap_cmim l=40.83u w=40.83u
X248 N2 OUT cap_cmim l=40.83u w=40.83u
X249 N1 VSS cap_cmim l=40.83u w=40.83u
X250 N2 OUT cap_cmim l=40.83u w=40.83u
X251 net_16_n33_5 net_14_n67_1 VSS rppd l=33.17u w=1u b=0
X252 N1 VSS cap_cmim l=40.83u w=40.83u
X253 N1 VSS cap_cmim l=40.83u w=40.83u
X254 N1 VSS cap_cmim l=40.83u w=40.83u
X255 net_96_n33_5 net_98_n67_1 VSS rppd l=33.17u w=1u b=0
X256 net_108_n33_5 net_106_n67_1 VSS rppd l=33.17u w=1u b=0
X257 N1 VSS cap_cmim l=40.83u w=40.83u
X258 VSS VSS cap_cmim l=40.83u w=40.83u
X259 VSS VSS cap_cmim l=40.83u w=40.83u
X260 N2 OUT cap_cmim l=40.83u w=40.83u
X261 VSS VSS cap_cmim l=40.83u w=40.83u
X262 VSS VSS cap_cmim l=40.83u w=40.83u
X263 N3 VSS cap_cmim l=40.83u w=40.83u
X264 VSS VSS VSS rppd l=33.17u w=1u b=0
X265 N1 VSS cap_cmim l=40.83u w=40.83u
X266 N2 OUT cap_cmim l=40.83u w=40.83u
X267 N3 VSS cap_cmim l=40.83u w=40.83u
X268 N1 VSS cap_cmim l=40.83u w=40.83u
X269 net_40_n33_5 net_38_n67_1 VSS rppd l=33.17u w=1u b=0
X270 net_24_n33_5 net_22_n67_1 VSS rppd l=33.17u w=1u b=0
X271 N1 VSS cap_cmim l=40.83u w=40.83u
X272 N1 VSS cap_cmim l=40.83u w=40.83u
X273 N2 OUT cap_cmim l=40.83u w=40.83u
X274 N3 VSS cap_cmim l=40.83u w=40.83u
X275 N1 VSS cap_cmim l=40.83u w=40.83u
.ends aaf_ladder
.subckt aaf_divider OUT INN VMB VSS
X0 net_24_5_07 net_33_n0_43 VSS rppd l=5.07u w=2u b=0
X1 net_30_5_07 net_36_n0_43 VSS rppd l=5.07u w=2u b=0
X2 net_39_5_07 net_36_n0_43 VSS rppd l=5.07u w=2u b=0
X3 net_42_5_07 net_33_n0_43 VSS rppd l=5.07u w=2u b=0
X4 net_39_5_07 net_45_n0_43 VSS rppd l=5.07u w=2u b=0
X5 net_42_5_07 net_51_n0_43 VSS rppd l=5.07u w=2u b=0
X6 net_102_5_07 net_96_n0_43 VSS rppd l=5.07u w=2u b=0
X7 net_48_5_07 net_45_n0_43 VSS rppd l=5.07u w=2u b=0
X8 net_48_5_07 net_54_n0_43 VSS rppd l=5.07u w=2u b=0
X9 net_102_5_07 net_105_n0_43 VSS rppd l=5.07u w=2u b=0
X10 net_57_5_07 net_54_n0_43 VSS rppd l=5.07u w=2u b=0
X11 net_60_5_07 net_51_n0_43 VSS rppd l=5.07u w=2u b=0
X12 net_99_5_07 net_108_n0_43 VSS rppd l=5.07u w=2u b=0
X13 net_111_5_07 net_105_n0_43 VSS rppd l=5.07u w=2u b=0
X14 net_57_5_07 net_63_n0_43 VSS rppd l=5.07u w=2u b=0
X15 net_66_5_07 net_63_n0_43 VSS rppd l=5.07u w=2u b=0
X16 net_111_5_07 net_114_n0_43 VSS rppd l=5.07u w=2u b=0
X17 net_66_5_07 net_69_n0_43 VSS rppd l=5.07u w=2u b=0
X18 net_117_5_07 net_108_n0_43 VSS rppd l=5.07u w=2u b=0
X19 net_60_5_07 net_72_n0_43 VSS rppd l=5.07u w=2u b=0
X20 net_120_5_07 net_114_n0_43 VSS rppd l=5.07u w=2u b=0
X21 net_75_5_07 net_69_n0_43 VSS rppd l=5.07u w=2u b=0
X22 net_6_5_07 INN VSS rppd l=5.07u w=2u b=0
X23 net_120_5_07 net_123_n0_43 VSS rppd l=5.07u w=2u b=0
X24 net_75_5_07 net_78_n0_43 VSS rppd l=5.07u w=2u b=0
X25 net_117_5_07 OUT VSS rppd l=5.07u w=2u b=0
X26 net_81_5_07 net_72_n0_43 VSS rppd l=5.07u w=2u b=0
X27 net_3_5_07 net_9_n0_43 VSS rppd l=5.07u w=2u b=0
X28 VMB net_123_n0_43 VSS rppd l=5.07u w=2u b=0
X29 net_12_5_07 net_9_n0_43 VSS rppd l=5.07u w=2u b=0
X30 VSS VSS VSS rppd l=5.07u w=2u b=0
X31 net_6_5_07 net_15_n0_43 VSS rppd l=5.07u w=2u b=0
X32 net_84_5_07 net_78_n0_43 VSS rppd l=5.07u w=2u b=0
X33 net_84_5_07 net_87_n0_43 VSS rppd l=5.07u w=2u b=0
X34 net_81_5_07 net_90_n0_43 VSS rppd l=5.07u w=2u b=0
X35 net_12_5_07 net_18_n0_43 VSS rppd l=5.07u w=2u b=0
X36 net_3_5_07 INN VSS rppd l=5.07u w=2u b=0
X37 net_21_5_07 net_18_n0_43 VSS rppd l=5.07u w=2u b=0
X38 net_93_5_07 net_87_n0_43 VSS rppd l=5.07u w=2u b=0
X39 net_24_5_07 net_15_n0_43 VSS rppd l=5.07u w=2u b=0
X40 net_93_5_07 net_96_n0_43 VSS rppd l=5.07u w=2u b=0
X41 VSS VSS VSS rppd l=5.07u w=2u b=0
X42 net_21_5_07 net_27_n0_43 VSS rppd l=5.07u w=2u b=0
X43 net_30_5_07 net_27_n0_43 VSS rppd l=5.07u w=2u b=0
X44 net_99_5_07 net_90_n0_43 VSS rppd l=5.07u w=2u b=0
.ends aaf_divider
.subckt aaf_opamp INP INN OUT VBP VDD VSS
X0 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X1 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X2 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X3 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X4 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X5 OUT VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X6 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X7 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X8 x d s4 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X9 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X10 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X11 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X12 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X13 VSS x OUT VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X14 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X15 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X16 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X17 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X18 d d s3 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X19 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X20 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X21 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X22 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X23 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X24 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X25 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X26 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X27 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X28 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X29 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X30 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X31 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X32 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X33 OUT VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X34 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X35 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X36 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X37 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X38 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X39 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X40 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X41 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X42 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X43 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X44 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X45 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X46 OUT VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X47 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X48 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X49 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X50 VSS d s4 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X51 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X52 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X53 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X54 z OUT cap_cmim l=62.5u w=62.5u
X55 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X56 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X57 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X58 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X59 VSS d s3 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X60 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X61 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X62 VDD VBP OUT VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X63 d d s3 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X64 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X65 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X66 VDD VBP OUT VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X67 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X68 z OUT cap_cmim l=62.5u w=62.5u
X69 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X70 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X71 z OUT cap_cmim l=62.5u w=62.5u
X72 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X73 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X74 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X75 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X76 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X77 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X78 VDD VBP OUT VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X79 tail VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X80 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X81 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X82 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X83 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X84 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X85 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X86 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X87 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X88 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X89 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X90 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X91 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X92 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X93 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X94 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X95 OUT VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X96 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X97 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X98 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X99 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X100 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X101 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X102 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X103 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X104 z x VSS rppd l=11u w=1u b=0
X105 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X106 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X107 VSS d s3 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X108 x d s4 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X109 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X110 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X111 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X112 z OUT cap_cmim l=62.5u w=62.5u
X113 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X114 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X115 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X116 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X117 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X118 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X119 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X120 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X121 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X122 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X123 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X124 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X125 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X126 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X127 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X128 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X129 VSS x OUT VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X130 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X131 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X132 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X133 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X134 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X135 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X136 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X137 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X138 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X139 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X140 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X141 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X142 VDD VBP tail VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X143 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X144 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X145 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X146 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X147 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X148 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X149 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X150 tail VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X151 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X152 OUT x VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X153 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X154 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X155 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X156 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X157 tail INP x tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X158 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X159 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X160 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X161 VDD VBP OUT VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X162 VSS d s4 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X163 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X164 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X165 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X166 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X167 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X168 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X169 VDD VBP tail VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X170 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X171 OUT x VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X172 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X173 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X174 VSS x OUT VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X175 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X176 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X177 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X178 OUT VBP VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X179 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X180 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X181 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X182 x INP tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X183 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X184 tail INN d tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X185 VDD VBP OUT VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X186 OUT x VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X187 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X188 tail INN d tail sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X189 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X190 tail INP x tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X191 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X192 d INN tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
.ends aaf_opamp

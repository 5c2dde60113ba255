* leak_bias_core variant f1: {'k': 8, 'n': 8, 'm': 48, 'ln': 10, 'ns': 2, 'wn': 0.3, 'sink': 6, 'xpx': (2, 2), 'nb': 2, 'na': 2, 'nc': 2}
.subckt leak_bias_core VDD VSS VREST VBLEAK VRFR VADP

* PMOS MIRROR AND CURRENT-SETTING PAIR
XPA_1 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_2 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_3 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_4 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_5 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_6 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_7 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_8 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_9 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_10 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_11 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_12 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_13 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_14 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_15 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_16 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_17 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_18 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_19 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_20 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_21 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_22 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_23 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPA_24 vp vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_1 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_2 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_3 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_4 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_5 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_6 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_7 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_8 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_9 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_10 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_11 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_12 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_13 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_14 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_15 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_16 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_17 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_18 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_19 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_20 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_21 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_22 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_23 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_24 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_25 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_26 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_27 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_28 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_29 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_30 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_31 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_32 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_33 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_34 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_35 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_36 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_37 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_38 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_39 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_40 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_41 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_42 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_43 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_44 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_45 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_46 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_47 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_48 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_49 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_50 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_51 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_52 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_53 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_54 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_55 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_56 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_57 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_58 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_59 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_60 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_61 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_62 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_63 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_64 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_65 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_66 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_67 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_68 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_69 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_70 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_71 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_72 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_73 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_74 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_75 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_76 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_77 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_78 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_79 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_80 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_81 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_82 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_83 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_84 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_85 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_86 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_87 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_88 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_89 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_90 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_91 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_92 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_93 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_94 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_95 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_96 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_97 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_98 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_99 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_100 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_101 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_102 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_103 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_104 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_105 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_106 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_107 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_108 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_109 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_110 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_111 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_112 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_113 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_114 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_115 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_116 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_117 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_118 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_119 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_120 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_121 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_122 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_123 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_124 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_125 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_126 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_127 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_128 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_129 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_130 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_131 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_132 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_133 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_134 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_135 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_136 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_137 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_138 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_139 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_140 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_141 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_142 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_143 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_144 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_145 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_146 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_147 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_148 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_149 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_150 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_151 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_152 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_153 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_154 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_155 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_156 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_157 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_158 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_159 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_160 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_161 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_162 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_163 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_164 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_165 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_166 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_167 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_168 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_169 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_170 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_171 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_172 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_173 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_174 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_175 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_176 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_177 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_178 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_179 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_180 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_181 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_182 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_183 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_184 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_185 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_186 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_187 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_188 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_189 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_190 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_191 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPB_192 d2 vp s VDD sg13_lv_pmos w=0.3u l=2u ng=1

* TRIODE STACK AND ITS GATE STACK
XPR1 r1 gr VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR2 r2 gr r1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR3 r3 gr r2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR4 r4 gr r3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR5 r5 gr r4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR6 r6 gr r5 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR7 r7 gr r6 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR8 s gr r7 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG1 q1 gr VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG2 q2 gr q1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG3 q3 gr q2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG4 q4 gr q3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG5 q5 gr q4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG6 q6 gr q5 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG7 q7 gr q6 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG8 q8 gr q7 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG9 q9 gr q8 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG10 q10 gr q9 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG11 q11 gr q10 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG12 q12 gr q11 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG13 q13 gr q12 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG14 q14 gr q13 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG15 q15 gr q14 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG16 q16 gr q15 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG17 q17 gr q16 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG18 q18 gr q17 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG19 q19 gr q18 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG20 q20 gr q19 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG21 q21 gr q20 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG22 q22 gr q21 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG23 q23 gr q22 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG24 q24 gr q23 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG25 q25 gr q24 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG26 q26 gr q25 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG27 q27 gr q26 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG28 q28 gr q27 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG29 q29 gr q28 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG30 q30 gr q29 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG31 q31 gr q30 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG32 q32 gr q31 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG33 q33 gr q32 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG34 q34 gr q33 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG35 q35 gr q34 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG36 q36 gr q35 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG37 q37 gr q36 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG38 q38 gr q37 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG39 q39 gr q38 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG40 q40 gr q39 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG41 q41 gr q40 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG42 q42 gr q41 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG43 q43 gr q42 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG44 q44 gr q43 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG45 q45 gr q44 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG46 q46 gr q45 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG47 q47 gr q46 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPG48 gr gr q47 VDD sg13_lv_pmos w=0.15u l=10u ng=1

* CASCODED NMOS MIRROR
XNB_1_s1 gv gv gv_1_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNB_1_s2 gv_1_1 gv VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNB_2_s1 gv gv gv_2_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNB_2_s2 gv_2_1 gv VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNB2 d2 d2 gv VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNA_1_s1 a1 gv a1_1_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNA_1_s2 a1_1_1 gv VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNA_2_s1 a1 gv a1_2_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNA_2_s2 a1_2_1 gv VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNA2 vp d2 a1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNC_1_s1 c1 gv c1_1_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNC_1_s2 c1_1_1 gv VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNC_2_s1 c1 gv c1_2_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNC_2_s2 c1_2_1 gv VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XNC2 gr d2 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* START-UP
XPS d2 h vp VDD sg13_lv_pmos w=0.15u l=10u ng=1
XPH_1 h vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPH_2 h vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XNH h VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCH h VSS cap_cmim w=5u l=5u

* VBLEAK LOOP
XPX_1_s1 x1_1 vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPX_1_s2 x vp x1_1 VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPX_2_s1 x2_1 vp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XPX_2_s2 x vp x2_1 VDD sg13_lv_pmos w=0.3u l=2u ng=1
XNK x y z VSS sg13_lv_nmos w=0.5u l=2u ng=1
XNR z VBLEAK VREST VSS sg13_lv_nmos w=0.5u l=2u ng=1
XNF VDD x y VSS sg13_lv_nmos w=0.5u l=2u ng=1
XPT VBLEAK VBLEAK y VDD sg13_lv_pmos w=0.15u l=10u ng=1
XNS1 VBLEAK gv k1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XNS2 k1 gv k2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XNS3 k2 gv k3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XNS4 k3 gv k4 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XNS5 k4 gv k5 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XNS6 k5 gv VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* DISCHARGE BIAS COPIES
XPRF1 rf1 vp VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF2 rf2 vp rf1 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF3 rf3 vp rf2 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF4 rf4 vp rf3 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF5 rf5 vp rf4 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPRF6 VRFR vp rf5 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XNRF VRFR VRFR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPAD1 ad1 vp VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD2 ad2 vp ad1 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD3 ad3 vp ad2 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD4 ad4 vp ad3 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD5 ad5 vp ad4 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XPAD6 VADP vp ad5 VDD sg13_lv_pmos w=0.3u l=10u ng=1
XNAD VADP VADP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends leak_bias_core

* Constant-gm reference for the LNA bias
.subckt lna_bias enb iref pbias vdd vss

* 1x device
* the M1 unit at 50 uA (gm/ID 9.6, nmos_l0p13), two in each row of the array
XN1_1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_2 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_3 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_4 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_5 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_6 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_7 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XN1_8 nbias nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Kx device
* beta ratio B = 32, weak inversion at 0.78 uA/um (gm/ID 24, nmos_l0p13)
XN2_001 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_002 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_003 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_004 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_005 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_006 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_007 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_008 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_009 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_010 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_011 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_012 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_013 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_014 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_015 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_016 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_017 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_018 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_019 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_020 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_021 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_022 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_023 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_024 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_025 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_026 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_027 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_028 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_029 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_030 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_031 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_032 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_033 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_034 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_035 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_036 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_037 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_038 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_039 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_040 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_041 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_042 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_043 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_044 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_045 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_046 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_047 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_048 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_049 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_050 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_051 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_052 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_053 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_054 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_055 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_056 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_057 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_058 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_059 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_060 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_061 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_062 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_063 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_064 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_065 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_066 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_067 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_068 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_069 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_070 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_071 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_072 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_073 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_074 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_075 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_076 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_077 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_078 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_079 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_080 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_081 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_082 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_083 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_084 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_085 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_086 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_087 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_088 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_089 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_090 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_091 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_092 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_093 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_094 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_095 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_096 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_097 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_098 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_099 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_100 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_101 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_102 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_103 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_104 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_105 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_106 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_107 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_108 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_109 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_110 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_111 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_112 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_113 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_114 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_115 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_116 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_117 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_118 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_119 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_120 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_121 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_122 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_123 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_124 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_125 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_126 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_127 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_128 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_129 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_130 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_131 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_132 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_133 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_134 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_135 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_136 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_137 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_138 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_139 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_140 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_141 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_142 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_143 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_144 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_145 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_146 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_147 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_148 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_149 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_150 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_151 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_152 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_153 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_154 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_155 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_156 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_157 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_158 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_159 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_160 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_161 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_162 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_163 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_164 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_165 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_166 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_167 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_168 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_169 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_170 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_171 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_172 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_173 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_174 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_175 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_176 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_177 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_178 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_179 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_180 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_181 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_182 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_183 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_184 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_185 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_186 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_187 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_188 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_189 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_190 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_191 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_192 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_193 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_194 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_195 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_196 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_197 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_198 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_199 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_200 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_201 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_202 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_203 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_204 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_205 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_206 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_207 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_208 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_209 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_210 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_211 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_212 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_213 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_214 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_215 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_216 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_217 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_218 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_219 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_220 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_221 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_222 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_223 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_224 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_225 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_226 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_227 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_228 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_229 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_230 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_231 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_232 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_233 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_234 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_235 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_236 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_237 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_238 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_239 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_240 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_241 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_242 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_243 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_244 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_245 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_246 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_247 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_248 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_249 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_250 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_251 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_252 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_253 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_254 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_255 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1
XN2_256 kdrain nbias ksource vss sg13_lv_nmos w=2u l=0.13u ng=1

* Kx cascode
* L 1 for gm/gds 33, at 5.4 uA/um (gm/ID 10) so it tracks its gate diode over temperature
XNK pbias vcasn kdrain vss sg13_lv_nmos w=100u l=1u ng=10

* reference resistor R_ref
* 0.71 strips, about 390 ohm at tt, for the 50 uA unit at B = 32
XR1_1 ksource rtap1 vss rppd w=2u l=4u b=0
XR1_2 rtap1 rtap2 vss rppd w=2u l=4u b=0
XR1_3 rtap2 vss vss rppd w=2u l=4u b=0
XR1_4 rtap2 vss vss rppd w=2u l=4u b=0
XR1_5 ksource vss vss rppd w=2u l=4u b=0

* PMOS mirror
* gm/ID 12 at 1.7 uA/um (pmos_l0p5). Every unit is an instance of its own, because
* the kit draws L once a device and 2 nm there was 0.4 % of current.

* 1x branch
XP1M_1 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_2 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_3 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_4 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_5 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_6 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_7 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP1M_8 n1 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6

* Kx branch diode
XP2M_1 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_2 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_3 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_4 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_5 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_6 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_7 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP2M_8 pbias pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6

* output, fifteen units for MB1
XP3M_1 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_2 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_3 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_4 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_5 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_6 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_7 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_8 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_9 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_10 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_11 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_12 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_13 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_14 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XP3M_15 n3 pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6

* PMOS cascodes
* gm/ID 12 at 3 uA/um (pmos_l0p26). The Kx side stays a plain diode, so XP1M and XP3M
* sit at 0.25 V of VDS against its 0.5 V and carry about 3 % less, which R_ref absorbs.
XP1 nbias pcasp n1 vdd sg13_lv_pmos w=140u l=0.26u ng=28
XP3 iref pcasp n3 vdd sg13_lv_pmos w=262.5u l=0.26u ng=60

* PMOS cascode gate
* about 0.25 V of VDS for the mirror (gm/ID 4.5 at 20 uA/um, pmos_l0p5)
XPG pcasp pcasp vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1
* about 25 uA, long so that pcasp does not follow VDD
XNG pcasp nbias vss vss sg13_lv_nmos w=1.5u l=2u ng=1

* Kx cascode gate
* one PMOS unit behind its cascode, 50 uA, so that vcasn is not late at wake-up
XPK nk pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XPKC vcasn pcasp nk vdd sg13_lv_pmos w=17.5u l=0.26u ng=4
* gate diode and foot switch
* gm/ID 6 at 17 uA/um (nmos_l1). XNF closes only once nbias rises, so the diode
* cannot pull the parked gate down before the reference conducts.
XNKD vcasn vcasn kfoot vss sg13_lv_nmos w=1.5u l=1u ng=1
XNF kfoot nbias vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* Start-up kick
* While kick is high, these pull the gate lines and the cascode gates out of the
* zero-current state. At minimum size they draw 250 uA/um with kick near VDD.
XS1 pbias kick nbias vss sg13_lv_nmos w=1u l=0.13u ng=1
XS7 pbias kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS5 pcasp kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS6 vdd kick vcasn vss sg13_lv_nmos w=1u l=0.13u ng=1
* kick hold, one M1 unit
XS2 kick nbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* kick pull-up
* about 4 uA at L 4 (gm/ID 1.8, pmos_l1), enough for the drawn lines' 80 to 290 fF
XS3 kick enb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
* kick discharge
XS4 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Enable inverter
XE1 enlocal enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XE2 enlocal enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* off switches
XD1 nbias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XD2 pbias enlocal vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* Kx cascode gate park
* The gate's 0.8 pF sits at VDD while EN is low, so that it is not charged from
* its own branch at wake-up.
XD3 vcasn enlocal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends lna_bias

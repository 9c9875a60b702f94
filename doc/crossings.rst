.. ============================================================================
.. crossings.rst - benches at the corners' crossings
.. ============================================================================
.. Written by make crossings (gusring/crossings.py) on 2026-12-26 and copied
.. here from build/crossings/crossings.rst with this header added.

gusring crossing tables
=======================

The block benches and every macro bench ran at the crossings of
bench/crossings.toml with ``make crossings JOBS=5`` on 2026-12-26, on the
extracted core, the routed divider and the schematics of the converter and
buffer. Each row of the specification is shown with its limit and
signoff's verdict where its conditions are the run's. Every row holds at
every crossing. The low range does not reach 1.25 GHz inside the VCTRL
window at seven crossings, so its duty and swing are taken in the high
range there.

buffer
------

=============  =====  ======================  ======================  ======================  ======================  ======================  ======================  ======================  ======================  =====
figure         limit  ss_lv_hot               ff_hv_hot               ff_lv_cold              tt_lv                   tt_hv                   ss_lv_cold_bcs          ss_hv_cold_bcs          ff_lv_hot_wcs           worst
=============  =====  ======================  ======================  ======================  ======================  ======================  ======================  ======================  ======================  =====
tr1                   6.498e-09..6.739e-09    6.37e-09..6.603e-09     6.406e-09..6.639e-09    6.449e-09..6.684e-09    6.394e-09..6.628e-09    6.492e-09..6.731e-09    6.414e-09..6.647e-09    6.41e-09..6.644e-09
tf1                   6.756e-09..7.133e-09    6.641e-09..6.996e-09    6.687e-09..7.043e-09    6.723e-09..7.083e-09    6.664e-09..7.019e-09    6.761e-09..7.133e-09    6.687e-09..7.043e-09    6.687e-09..7.044e-09
tr2                   7.053e-09..7.539e-09    6.925e-09..7.403e-09    6.961e-09..7.439e-09    7.005e-09..7.484e-09    6.95e-09..7.428e-09     7.047e-09..7.532e-09    6.969e-09..7.447e-09    6.965e-09..7.444e-09
tr5                   8.72e-09..9.939e-09     8.592e-09..9.803e-09    8.628e-09..9.839e-09    8.671e-09..9.884e-09    8.616e-09..9.828e-09    8.714e-09..9.932e-09    8.636e-09..9.847e-09    8.632e-09..9.844e-09
vhigh_level           0.9809..1.047           1.311..1.319            1.065..1.078            1.034..1.069            1.298..1.317            1.014..1.059            1.294..1.316            1.056..1.076
vlow_level            0.01914..0.05199        0.0006041..0.006863     0.00165..0.01536        0.006044..0.02948       0.0004522..0.00644      0.01308..0.04303        0.0005081..0.008159     0.00424..0.02594
t10r                  6.42e-09..6.662e-09     6.335e-09..6.569e-09    6.362e-09..6.595e-09    6.39e-09..6.625e-09     6.353e-09..6.586e-09    6.42e-09..6.66e-09      6.369e-09..6.602e-09    6.362e-09..6.596e-09
t90r                  6.619e-09..6.863e-09    6.429e-09..6.663e-09    6.477e-09..6.711e-09    6.547e-09..6.782e-09    6.466e-09..6.699e-09    6.601e-09..6.843e-09    6.49e-09..6.723e-09     6.489e-09..6.723e-09
t90f                  6.104e-09..6.247e-09    6.046e-09..6.157e-09    6.081e-09..6.193e-09    6.102e-09..6.218e-09    6.063e-09..6.175e-09    6.121e-09..6.251e-09    6.08e-09..6.192e-09     6.077e-09..6.189e-09
t10f                  6.317e-09..6.451e-09    6.146e-09..6.257e-09    6.204e-09..6.316e-09    6.258e-09..6.374e-09    6.17e-09..6.282e-09     6.313e-09..6.441e-09    6.198e-09..6.31e-09     6.215e-09..6.327e-09
tn2r                  6.078e-09..6.523e-09    6.08e-09..6.525e-09     6.079e-09..6.524e-09    6.079e-09..6.523e-09    6.079e-09..6.524e-09    6.078e-09..6.522e-09    6.079e-09..6.523e-09    6.079e-09..6.524e-09
tckf                  6.334e-09..6.756e-09    6.196e-09..6.641e-09    6.243e-09..6.687e-09    6.283e-09..6.723e-09    6.219e-09..6.664e-09    6.333e-09..6.761e-09    6.243e-09..6.687e-09    6.244e-09..6.687e-09
tn2f                  6.245e-09..6.478e-09    6.246e-09..6.48e-09     6.246e-09..6.479e-09    6.245e-09..6.479e-09    6.246e-09..6.479e-09    6.245e-09..6.478e-09    6.246e-09..6.479e-09    6.246e-09..6.479e-09
tckr                  6.498e-09..6.739e-09    6.37e-09..6.603e-09     6.406e-09..6.639e-09    6.449e-09..6.684e-09    6.394e-09..6.628e-09    6.492e-09..6.731e-09    6.414e-09..6.647e-09    6.41e-09..6.644e-09
q2                    -1.669e-15..-1.664e-15  -2.301e-15..-2.301e-15  -1.855e-15..-1.855e-15  -1.755e-15..-1.754e-15  -2.2e-15..-2.199e-15    -1.675e-15..-1.672e-15  -2.112e-15..-2.112e-15  -1.846e-15..-1.845e-15
q4                    -1.669e-15..-1.669e-15  -2.301e-15..-2.301e-15  -1.855e-15..-1.855e-15  -1.754e-15..-1.754e-15  -2.2e-15..-2.2e-15      -1.675e-15..-1.675e-15  -2.112e-15..-2.112e-15  -1.846e-15..-1.845e-15
ivdd                  -7.012e-05..-5.443e-05  -0.0001001..-6.956e-05  -7.901e-05..-5.507e-05  -7.678e-05..-5.496e-05  -9.738e-05..-6.779e-05  -7.066e-05..-5.348e-05  -9.436e-05..-6.581e-05  -8.132e-05..-5.694e-05
duty_pct              49.32                   49.15                   50.41                   49.85                   48.98                   50.15                   49.44                   50
swing_pct             95.17                   99.88                   99.67                   98.38                   99.73                   96.83                   99.66                   99.24
rise_ps               201.3                   93.95                   115.7                   156.7                   113                     183.1                   121.1                   126.4
fall_ps               203.8                   99.79                   122.8                   155.6                   106.9                   189.3                   117.7                   137.1
delay_ps              257.9                   119.6                   161.8                   205                     144.2                   254.1                   166.4                   164.3
idd_1g25_ua           54.43                   69.56                   55.07                   54.96                   67.79                   53.48                   65.81                   56.94
cin_n2_ff             1.546                   1.744                   1.718                   1.625                   1.667                   1.551                   1.6                     1.709
cin_n4_ff             1.546                   1.743                   1.717                   1.624                   1.667                   1.551                   1.6                     1.709
duty_1g8_pct          46.56                   48.77                   50.56                   49.27                   48.47                   48.58                   49.08                   49.95
swing_1g8_pct         86.01                   98.77                   97.17                   92.99                   97.88                   89.89                   97.42                   95.39
idd_1g8_ua            70.12                   100.1                   79.01                   76.78                   97.38                   70.66                   94.36                   81.32
=============  =====  ======================  ======================  ======================  ======================  ======================  ======================  ======================  ======================  =====

divider, ftop=1800000000.0
--------------------------

=============  =====  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  =====
figure         limit  tt                    ss_lv_cold            ss_hv_cold            ff_lv_hot             ss_lv_hot             ff_hv_hot             ff_lv_cold            tt_lv                 tt_hv                 ss_lv_cold_bcs        ss_hv_cold_bcs        ff_lv_hot_wcs         worst
=============  =====  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  =====
tq1                   4.146e-09..5.072e-09  4.011e-09..5.317e-09  4.138e-09..5.064e-09  4.072e-09..5.053e-09  4.131e-09..5.305e-09  4.011e-09..5.021e-09  4.138e-09..5.06e-09   4.417e-09..5.149e-09  4.042e-09..4.998e-09  4.009e-09..5.306e-09  4.094e-09..5.058e-09  4.086e-09..5.06e-09
tq11                  1.005e-08..1.837e-08  1.404e-08..1.865e-08  9.914e-09..1.836e-08  9.725e-09..1.835e-08  1.472e-08..1.864e-08  8.441e-09..1.822e-08  1.007e-08..1.836e-08  1.205e-08..1.848e-08  9.278e-09..1.829e-08  1.393e-08..1.864e-08  9.764e-09..1.835e-08  9.796e-09..1.835e-08
tck1                  4.009e-09..4.508e-09  4.01e-09..4.59e-09    4.009e-09..4.508e-09  4.017e-09..4.498e-09  4.156e-09..4.591e-09  4.005e-09..4.463e-09  4.016e-09..4.497e-09  4.035e-09..4.541e-09  4.01e-09..4.486e-09   4.005e-09..4.584e-09  4.005e-09..4.505e-09  4.002e-09..4.502e-09
tck21                 9.974e-09..1.74e-08   1.39e-08..1.749e-08   9.858e-09..1.74e-08   9.645e-09..1.74e-08   1.416e-08..1.749e-08  8.238e-09..1.736e-08  9.96e-09..1.739e-08   1.163e-08..1.744e-08  9.01e-09..1.738e-08   1.39e-08..1.748e-08   9.695e-09..1.74e-08   9.647e-09..1.74e-08
iddd                  -0.0001199            -0.0001059            -0.0001304            -0.0001109            -0.0001051            -0.0001403            -0.0001091            -0.0001069            -0.0001332            -0.0001046            -0.0001287            -0.0001123
fclk_ghz              1.8                   1.8                   1.8                   1.8                   1.8                   1.8                   1.8                   1.8                   1.8                   1.8                   1.8                   1.8
div_ratio             2                     2                     2                     2                     2                     2                     2                     2                     2                     2                     2                     2
vddd_power_uw         143.8                 114.4                 172.1                 119.8                 113.6                 185.2                 117.9                 115.5                 175.8                 112.9                 169.9                 121.3
toggle_runs           19                    12                    19                    20                    13                    17                    19                    16                    22                    12                    20                    20
ftoggle_ghz           3.413                 2.003                 3.465                 3.546                 2.051                 4.758                 3.396                 2.667                 4.136                 2.019                 3.532                 3.515
=============  =====  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  ====================  =====

ring, rng=0.0
-------------

=============  =====  ======================  ======================  ======================  =====================  ======================  ======================  ======================  ======================  =====
figure         limit  ss_lv_hot               ff_hv_hot               ff_lv_cold              tt_lv                  tt_hv                   ss_lv_cold_bcs          ss_hv_cold_bcs          ff_lv_hot_wcs           worst
=============  =====  ======================  ======================  ======================  =====================  ======================  ======================  ======================  ======================  =====
vsup                  1.08                    1.32                    1.08                    1.08                   1.32                    1.08                    1.32                    1.08
tm_first              2.454e-08..7.106e-08    2.361e-08..7.133e-08    2.602e-08..7.128e-08    2.593e-08..7.163e-08   2.2e-08..7.154e-08      2.483e-08..7.179e-08    2.351e-08..7.171e-08    2.275e-08..7.125e-08
tm_next               2.853e-08..7.193e-08    2.915e-08..7.223e-08    3.047e-08..7.207e-08    3.022e-08..7.246e-08   2.754e-08..7.239e-08    2.881e-08..7.262e-08    2.813e-08..7.251e-08    2.766e-08..7.209e-08
tm_last               3.228e-08..7.539e-08    2.915e-08..7.576e-08    3.047e-08..7.523e-08    3.022e-08..7.579e-08   3.234e-08..7.573e-08    3.24e-08..7.592e-08     3.21e-08..7.569e-08     3.219e-08..7.543e-08
im_vdd                -0.0002251..-3.817e-05  -0.0002464..-4.108e-05  -0.0002298..-3.463e-05  -0.0002253..-3.43e-05  -0.0002454..-4.183e-05  -0.0002336..-3.862e-05  -0.0002538..-4.236e-05  -0.0002243..-3.866e-05
vm_iin                0.5532..0.7926          0.8951..1.128           0.6197..0.8168          0.5864..0.8069         0.8264..1.046           0.501..0.7009           0.7407..0.9405          0.6856..0.9175
vm_vbp                0.3606..0.5754          0.7349..0.941           0.4588..0.6326          0.4097..0.6049         0.6498..0.8437          0.3396..0.5177          0.5794..0.7574          0.4928..0.6978
f_12_ghz              0.2585                  0.1805                  0.2247                  0.2331                 0.1935                  0.264                   0.2329                  0.2119
k_12_ghz_ua           0.02154                 0.01504                 0.01872                 0.01942                0.01612                 0.022                   0.01941                 0.01766
idd_12_ua             38.17                   41.08                   34.62                   34.3                   41.83                   38.62                   42.36                   38.66
ibranch_12_ua         26.17                   29.07                   22.62                   22.3                   29.83                   26.62                   30.36                   26.66
vsg_p0_12_v           0.5046                  0.379                   0.4474                  0.4751                 0.4763                  0.5623                  0.5626                  0.3822
shift_12_v            0.2172                  0.1872                  0.1842                  0.2021                 0.2024                  0.1832                  0.1831                  0.2197
f_18_ghz              0.3664                  0.2719                  0.3383                  0.3522                 0.3098                  0.3884                  0.3623                  0.3147
k_18_ghz_ua           0.02036                 0.01511                 0.01879                 0.01957                0.01721                 0.02158                 0.02013                 0.01748
idd_18_ua             56.34                   59.59                   50.7                    54.44                  60.6                    59.7                    63.27                   55.04
ibranch_18_ua         38.34                   41.59                   32.7                    36.44                  42.6                    41.7                    45.27                   37.04
vsg_p0_18_v           0.5341                  0.407                   0.4709                  0.5019                 0.5022                  0.5871                  0.5867                  0.4101
shift_18_v            0.208                   0.1705                  0.1694                  0.1885                 0.1885                  0.1688                  0.1694                  0.2091
f_30_ghz              0.5492                  0.4014                  0.5243                  0.5241                 0.4788                  0.5679                  0.5561                  0.4825
k_30_ghz_ua           0.01831                 0.01338                 0.01748                 0.01747                0.01596                 0.01893                 0.01854                 0.01608
idd_30_ua             88.26                   89.78                   86.97                   87.16                  95.67                   93.11                   99.59                   87.02
ibranch_30_ua         58.26                   59.77                   56.97                   57.16                  65.67                   63.11                   69.59                   57.02
vsg_p0_30_v           0.5797                  0.4508                  0.5081                  0.5438                 0.5434                  0.6249                  0.6245                  0.4537
shift_30_v            0.1854                  0.1492                  0.1506                  0.1677                 0.1678                  0.151                   0.1511                  0.1868
f_45_ghz              0.7372                  0.6056                  0.7443                  0.7302                 0.6805                  0.7686                  0.7704                  0.6994
k_45_ghz_ua           0.01638                 0.01346                 0.01654                 0.01623                0.01512                 0.01708                 0.01712                 0.01554
idd_45_ua             120.2                   131.2                   122.1                   118.8                  136.8                   130.3                   142.3                   118.9
ibranch_45_ua         75.25                   86.22                   77.07                   73.77                  91.85                   85.29                   97.34                   73.92
vsg_p0_45_v           0.6241                  0.4942                  0.5447                  0.5837                 0.5845                  0.6615                  0.6614                  0.4963
not_shown             31                      31                      31                      31                     31                      31                      31                      31
=============  =====  ======================  ======================  ======================  =====================  ======================  ======================  ======================  ======================  =====

ring, rng=1.0
-------------

=============  =====  ======================  ======================  =====================  =====================  =====================  ======================  ======================  ======================  =====
figure         limit  ss_lv_hot               ff_hv_hot               ff_lv_cold             tt_lv                  tt_hv                  ss_lv_cold_bcs          ss_hv_cold_bcs          ff_lv_hot_wcs           worst
=============  =====  ======================  ======================  =====================  =====================  =====================  ======================  ======================  ======================  =====
vsup                  1.08                    1.32                    1.08                   1.08                   1.32                   1.08                    1.32                    1.08
tm_first              2.247e-08..7.145e-08    2.242e-08..7.12e-08     2.26e-08..7.135e-08    2.247e-08..7.134e-08   2.358e-08..7.127e-08   2.222e-08..7.129e-08    2.387e-08..7.126e-08    2.353e-08..7.111e-08
tm_next               2.466e-08..7.196e-08    2.465e-08..7.159e-08    2.494e-08..7.176e-08   2.468e-08..7.179e-08   2.596e-08..7.169e-08   2.505e-08..7.181e-08    2.659e-08..7.171e-08    2.545e-08..7.152e-08
tm_last               3.286e-08..7.551e-08    3.304e-08..7.573e-08    3.39e-08..7.585e-08    3.298e-08..7.581e-08   3.272e-08..7.575e-08   3.246e-08..7.593e-08    3.171e-08..7.571e-08    3.283e-08..7.588e-08
im_vdd                -0.0003768..-6.339e-05  -0.0004809..-8.213e-05  -0.0004062..-5.97e-05  -0.000394..-6.284e-05  -0.0004496..-6.77e-05  -0.0003626..-5.492e-05  -0.0004203..-5.681e-05  -0.0004276..-7.018e-05
vm_iin                0.2735..0.7214          0.6..1.042              0.4146..0.7688         0.3382..0.7426         0.5787..0.9835         0.3175..0.667           0.5575..0.9087          0.3829..0.8295
vm_vbp                0.126..0.5131           0.4785..0.858           0.2824..0.5868         0.198..0.5456          0.438..0.7857          0.182..0.4867           0.4218..0.7271          0.2382..0.6176
f_12_ghz              0.4812                  0.4708                  0.4424                 0.4758                 0.4372                 0.3908                  0.3823                  0.5372
k_12_ghz_ua           0.0401                  0.03923                 0.03686                0.03965                0.03644                0.03257                 0.03186                 0.04477
idd_12_ua             63.39                   82.13                   59.7                   62.84                  67.7                   54.92                   56.81                   70.18
ibranch_12_ua         51.39                   70.13                   47.7                   50.84                  55.7                   42.92                   44.81                   58.18
vsg_p0_12_v           0.5669                  0.462                   0.4932                 0.5344                 0.5343                 0.5933                  0.5929                  0.4624
shift_12_v            0.2083                  0.1839                  0.182                  0.1969                 0.1978                 0.1802                  0.1816                  0.2119
f_18_ghz              0.6721                  0.6742                  0.6313                 0.6772                 0.6398                 0.5866                  0.5784                  0.7424
k_18_ghz_ua           0.03734                 0.03746                 0.03507                0.03762                0.03555                0.03259                 0.03213                 0.04125
idd_18_ua             87.75                   111.2                   85.01                  87.51                  98.45                  78.72                   90.29                   99.02
ibranch_18_ua         69.75                   93.16                   67.01                  69.51                  80.45                  60.73                   72.29                   81.02
vsg_p0_18_v           0.6077                  0.5014                  0.5265                 0.5715                 0.5716                 0.6267                  0.627                   0.5021
shift_18_v            0.1951                  0.1575                  0.1591                 0.1769                 0.1771                 0.1598                  0.1601                  0.1952
f_30_ghz              0.9742                  1.03                    1.027                  1.006                  0.9961                 0.916                   0.9191                  1.113
k_30_ghz_ua           0.03247                 0.03435                 0.03423                0.03352                0.0332                 0.03053                 0.03063                 0.0371
idd_30_ua             141.1                   171                     140.1                  141.4                  157.9                  133                     141.9                   156
ibranch_30_ua         111.1                   141                     110                    111.4                  127.9                  103                     111.9                   126
vsg_p0_30_v           0.6812                  0.5723                  0.5848                 0.6377                 0.6377                 0.6864                  0.6861                  0.573
shift_30_v            0.1539                  0.1174                  0.1262                 0.1391                 0.1393                 0.1279                  0.1284                  0.1533
f_45_ghz              1.35                    1.307                   1.459                  1.426                  1.45                   1.274                   1.324                   1.586
k_45_ghz_ua           0.03                    0.02904                 0.03243                0.03168                0.03223                0.0283                  0.02942                 0.03524
idd_45_ua             207.8                   258.8                   215.4                  210.6                  235.4                  196.1                   216.6                   228.3
ibranch_45_ua         162.8                   213.8                   170.4                  165.6                  190.4                  151.1                   171.6                   183.3
vsg_p0_45_v           0.765                   0.6548                  0.6498                 0.7126                 0.7128                 0.7517                  0.7512                  0.6548
not_shown             31                      31                      31                     31                     31                     31                      31                      31
=============  =====  ======================  ======================  =====================  =====================  =====================  ======================  ======================  ======================  =====

vtoi
----

==================  =====  ===================  ====================  ====================  ===================  ===================  ===================  ====================  ====================  =====
figure              limit  ss_lv_hot            ff_hv_hot             ff_lv_cold            tt_lv                tt_hv                ss_lv_cold_bcs       ss_hv_cold_bcs        ff_lv_hot_wcs         worst
==================  =====  ===================  ====================  ====================  ===================  ===================  ===================  ====================  ====================  =====
v_on_v                     0.3478..0.3478       0.3134..0.3134        0.3145..0.3145        0.3379..0.3379       0.3515..0.3515       0.3614..0.3614       0.3629..0.3629        0.3538
v_top_v                    0.8318..0.8318       0.8019..0.8019        0.7186..0.7186        0.7631..0.7631       0.8461..0.8461       0.7831..0.7831       0.9016..0.9016        0.7898..0.7898
iin_0v30_ua                13.58..13.58         16.09..16.09          15.29..15.29          14..14               13.99..13.99         12.83..12.83         13.28..13.28          13.92..13.92
iin_0v80_ua                75.07..75.07         87.42..87.42          86.68..86.68          83.93..83.93         85.69..85.69         82.25..82.25         83.64..83.64          84.28
gm_max_ua_v                176.3..176.3         213.9                 253.1..253.1          214.3..214.3         225.9..225.9         198..198             205.4..205.4          208.7
idd_0v80_ua                32.4..32.4           35.45..35.45          33.95..33.95          33.39..33.39         34.73..34.73         33.01..33.01         34.34                 35.33..35.33
vref_v                     0.3439..0.3439       0.3257                0.3048                0.3328..0.3328       0.3518..0.3518       0.2933..0.2933       0.3105..0.3105        0.3746..0.3746
load_0v30_ua               14.24..14.25         17.3..17.3            13.89..13.89          13.87..13.87         14.13..14.13         11.78                12.5..12.5            15.16..15.16
load_0v80_ua               83.19..83.19         101.7..101.7          90.55..90.55          90.78..90.78         94.88..94.88         84.38..84.38         87.58..87.58          96.06
iin_floor_ua               12.37                13.08                 12.76                 12.54                12.94                12.32                12.79                 12.73
iin_top_ua                 79.76                91.38                 88.88                 86.15                90.58                85.11                89.56                 87.52
load_floor_ua              12.9                 13.93                 11.38                 12.32                13                   11.27                12                    13.86
load_top_ua                88.29                106.5                 92.97                 93.19                100.4                87.4                 94                    99.7
input_margin_v             -0.1032              0.1257                0.01182               -0.05354             0.1971               0.0001152            0.2478                -0.07041
p0a_top_margin_v           0.2473               0.1407                0.2021                0.2177               0.1964               0.3103               0.2956                0.1098
shift_v                    0.218                0.2366                0.2234                0.2336               0.2567               0.2109               0.2269                0.2645
tail_0v80_v                0.2211               0.331                 0.2938                0.2564               0.2735               0.2092               0.2206                0.3075
p0a_floor_margin_v         0.06267              0.003107              0.09469               0.08157              0.07468              0.2                  0.1926                -0.04244
bw_load                    4.537e+07..9.35e+07  4.589e+07..9.563e+07  5.859e+07..1.984e+08  5.04e+07..1.178e+08  5.031e+07..1.13e+08  5.99e+07..1.479e+08  6.032e+07..1.531e+08  3.713e+07..7.739e+07
==================  =====  ===================  ====================  ====================  ===================  ===================  ===================  ====================  ====================  =====

tune, ftarget=1250000000.0 rng=1.0
----------------------------------

=========================  =======================================  ==========  ==========  ==========  ==========  ==========  ==============  ==============  =============  =============
figure                     limit                                    ss_lv_hot   ff_hv_hot   ff_lv_cold  tt_lv       tt_hv       ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=========================  =======================================  ==========  ==========  ==========  ==========  ==========  ==============  ==============  =============  =============
target reached                                                      yes         yes         yes         yes         yes         yes             yes             yes
vctrl_v                                                             0.5163      0.4344      0.417       0.4652      0.4749      0.5216          0.4995          0.4717
search_points                                                       6           7           6           6           5           5               6               5
f_found_ghz                                                         1.25        1.249       1.25        1.25        1.25        1.251           1.25            1.25
swing_pct                                                           100.4       102.3       103.4       103.1       102.8       102.7           103.5           102.5
duty_pct                                                            53.01       59.64       57.32       55.34       58.02       53.95           57.07           57.48
power_uw                                                            304.5       440.9       296.4       301.9       421.1       290.9           390.1           325.9
power_vddd_uw                                                       76.43       125.1       78.94       77.48       118         75.61           113.5           81.88
hi_reaches_1g25 (vctrl_v)  at least 0.3, at most 0.8 V (set at tt)  0.5163 met  0.4344 met  0.417 met   0.4652 met  0.4749 met  0.5216 met      0.4995 met      0.4717 met     0.417..0.5216
hi_swing (swing_pct)       at least 90 % (set at tt)                100.4 met   102.3 met   103.4 met   103.1 met   102.8 met   102.7 met       103.5 met       102.5 met      100.4
duty_1g25 (duty_pct)       at least 40, at most 60 %                53.01 met   59.64 met   57.32 met   55.34 met   58.02 met   53.95 met       57.07 met       57.48 met      53.01..59.64
=========================  =======================================  ==========  ==========  ==========  ==========  ==========  ==============  ==============  =============  =============

tune, ftarget=1250000000.0 rng=0.0
----------------------------------

==============  =====  ===========  ===========  ==========  ===========  ===========  ==============  ==============  =============  =====
figure          limit  ss_lv_hot    ff_hv_hot    ff_lv_cold  tt_lv        tt_hv        ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
==============  =====  ===========  ===========  ==========  ===========  ===========  ==============  ==============  =============  =====
target reached         no           no           yes         no           no           no              no              no
vctrl_v                0.9044       0.8454       0.6989      0.8382       0.8309       0.8491          0.8131          0.8199
search_points          2            2            7           2            2            2               2               2
f_found_ghz            not reached  not reached  1.251       not reached  not reached  not reached     not reached     not reached
swing_pct              not reached  not reached  103.4       not reached  not reached  not reached     not reached     not reached
duty_pct               not reached  not reached  57.33       not reached  not reached  not reached     not reached     not reached
power_uw               not reached  not reached  331.6       not reached  not reached  not reached     not reached     not reached
power_vddd_uw          not reached  not reached  78.99       not reached  not reached  not reached     not reached     not reached
==============  =====  ===========  ===========  ==========  ===========  ===========  ==============  ==============  =============  =====

The target frequency lies outside the frequencies at Vctrl 0.3 and 0.8 V at: ss_lv_hot, ff_hv_hot, tt_lv, tt_hv, ss_lv_cold_bcs, ss_hv_cold_bcs, ff_lv_hot_wcs. No duty, swing or power is measured there.

sweep, rng=1.0
--------------

=============================  ====================  ==========  ==========  ==========  ==========  ==========  ==============  ==============  =============  ======
figure                         limit                 ss_lv_hot   ff_hv_hot   ff_lv_cold  tt_lv       tt_hv       ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=============================  ====================  ==========  ==========  ==========  ==========  ==========  ==============  ==============  =============  ======
f_0v30_ghz                                           0.5731      0.6876      0.5959      0.5839      0.5534      0.4607          0.4706          0.668
f_0v80_ghz                                           1.812       2.638       2.396       2.151       2.393       1.86            2.151           2.419
kvco_min_ghz_v                                       0.5876      4.448       5.273       3.497       5.102       1.45            3.722           4.317
kvco_max_ghz_v                                       3.881       5.833       6.922       5.236       5.873       4.654           5.308           5.285
hi_covers_top (f_0v80_ghz)     at least 1.8 GHz      1.812 met   2.638 met   2.396 met   2.151 met   2.393 met   1.86 met        2.151 met       2.419 met      1.812
hi_covers_bottom (f_0v30_ghz)  at most 0.95 GHz      0.5731 met  0.6877 met  0.5959 met  0.5839 met  0.5534 met  0.4607 met      0.4706 met      0.668 met      0.6877
hi_at_0v3 (f_0v30_ghz)         at most 0.85 GHz      0.5731 met  0.6877 met  0.5959 met  0.5839 met  0.5534 met  0.4607 met      0.4706 met      0.668 met      0.6877
hi_kvco_max (kvco_max_ghz_v)   at most 8 GHz/V       3.881 met   5.834 met   6.922 met   5.236 met   5.873 met   4.654 met       5.308 met       5.285 met      6.922
hi_monotonic (kvco_min_ghz_v)  at least 0.001 GHz/V  0.5876 met  4.448 met   5.273 met   3.497 met   5.102 met   1.451 met       3.722 met       4.317 met      0.5876
=============================  ====================  ==========  ==========  ==========  ==========  ==========  ==============  ==============  =============  ======

sweep, rng=0.0
--------------

=============================  ====================  =========  ==========  ==========  ==========  ==========  ==============  ==============  =============  =====
figure                         limit                 ss_lv_hot  ff_hv_hot   ff_lv_cold  tt_lv       tt_hv       ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=============================  ====================  =========  ==========  ==========  ==========  ==========  ==============  ==============  =============  =====
f_0v30_ghz                                           0.34       0.2982      0.3288      0.3205      0.2903      0.3222          0.3215          0.3278
f_0v80_ghz                                           1.098      1.163       1.272       1.186       1.192       1.169           1.226           1.21
kvco_min_ghz_v                                       0.954      1.632       2.436       1.573       1.772       1.45            1.774           1.87
kvco_max_ghz_v                                       2.122      2.622       3.537       2.705       2.872       2.631           2.854           2.527
lo_covers_top (f_0v80_ghz)     at least 1.05 GHz     1.098 met  1.163 met   1.272 met   1.186 met   1.192 met   1.169 met       1.226 met       1.21 met       1.098
lo_covers_bottom (f_0v30_ghz)  at most 0.5 GHz       0.34 met   0.2982 met  0.3288 met  0.3204 met  0.2903 met  0.3222 met      0.3215 met      0.3278 met     0.34
lo_at_0v3 (f_0v30_ghz)         at most 0.45 GHz      0.34 met   0.2982 met  0.3288 met  0.3204 met  0.2903 met  0.3222 met      0.3215 met      0.3278 met     0.34
lo_kvco_max (kvco_max_ghz_v)   at most 8 GHz/V       2.122 met  2.622 met   3.537 met   2.705 met   2.872 met   2.631 met       2.854 met       2.527 met      3.537
lo_monotonic (kvco_min_ghz_v)  at least 0.001 GHz/V  0.954 met  1.632 met   2.436 met   1.573 met   1.772 met   1.45 met        1.774 met       1.87 met       0.954
=============================  ====================  =========  ==========  ==========  ==========  ==========  ==============  ==============  =============  =====

startup, rng=0.0 vctrl=0.3
--------------------------

=======================  =============================  =========  =========  ==========  ======  ======  ==============  ==============  =============  =====
figure                   limit                          ss_lv_hot  ff_hv_hot  ff_lv_cold  tt_lv   tt_hv   ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=======================  =============================  =========  =========  ==========  ======  ======  ==============  ==============  =============  =====
f_ghz                                                   0.3415     0.296      0.3282      0.3209  0.2892  0.3222          0.3215          0.3294
div_ratio                                               2          2          2           2       2       2               2               2
startup_all (div_ratio)  at least 1.999, at most 2.001  2 met      2 met      2 met       2 met   2 met   2 met           2 met           2 met          2..2
=======================  =============================  =========  =========  ==========  ======  ======  ==============  ==============  =============  =====

startup, rng=0.0 vctrl=vdd
--------------------------

=======================  =============================  =========  =========  ==========  =====  =====  ==============  ==============  =============  =====
figure                   limit                          ss_lv_hot  ff_hv_hot  ff_lv_cold  tt_lv  tt_hv  ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=======================  =============================  =========  =========  ==========  =====  =====  ==============  ==============  =============  =====
f_ghz                                                   1.15       1.213      1.306       1.217  1.247  1.203           1.29            1.251
div_ratio                                               2          2          2           2      2      2               2               2
startup_all (div_ratio)  at least 1.999, at most 2.001  2 met      2 met      2 met       2 met  2 met  2 met           2 met           2 met          2..2
=======================  =============================  =========  =========  ==========  =====  =====  ==============  ==============  =============  =====

startup, rng=1.0 vctrl=0.3
--------------------------

=======================  =============================  =========  =========  ==========  ======  ======  ==============  ==============  =============  =====
figure                   limit                          ss_lv_hot  ff_hv_hot  ff_lv_cold  tt_lv   tt_hv   ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=======================  =============================  =========  =========  ==========  ======  ======  ==============  ==============  =============  =====
f_ghz                                                   0.5758     0.6824     0.5947      0.5845  0.5509  0.4607          0.4706          0.6681
div_ratio                                               2          2          2           2       2       2               2               2
startup_all (div_ratio)  at least 1.999, at most 2.001  2 met      2 met      2 met       2 met   2 met   2 met           2 met           2 met          2..2
=======================  =============================  =========  =========  ==========  ======  ======  ==============  ==============  =============  =====

startup, rng=1.0 vctrl=vdd
--------------------------

=======================  =============================  =========  =========  ==========  =====  =====  ==============  ==============  =============  =====
figure                   limit                          ss_lv_hot  ff_hv_hot  ff_lv_cold  tt_lv  tt_hv  ss_lv_cold_bcs  ss_hv_cold_bcs  ff_lv_hot_wcs  worst
=======================  =============================  =========  =========  ==========  =====  =====  ==============  ==============  =============  =====
f_ghz                                                   1.857      2.716      2.429       2.176  2.475  1.889           2.245           2.472
div_ratio                                               2          2          2           2      2      2               2               2
startup_all (div_ratio)  at least 1.999, at most 2.001  2 met      2 met      2 met       2 met  2 met  2 met           2 met           2 met          2..2
=======================  =============================  =========  =========  ==========  =====  =====  ==============  ==============  =============  =====


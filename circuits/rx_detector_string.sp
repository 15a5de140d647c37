.subckt rx_detector_string vdeth vdetl c5 c4 c3 c2 c1 c0 half cal_en tap avdd vss params: unit=4

* string
r0 vdetl s1 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r1 s1 s2 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r2 s2 s3 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r3 s3 s4 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r4 s4 s5 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r5 s5 s6 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r6 s6 s7 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r7 s7 s8 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r8 s8 s9 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r9 s9 s10 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r10 s10 s11 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r11 s11 s12 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r12 s12 s13 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r13 s13 s14 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r14 s14 s15 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r15 s15 s16 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r16 s16 s17 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r17 s17 s18 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r18 s18 s19 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r19 s19 s20 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r20 s20 s21 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r21 s21 s22 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r22 s22 s23 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r23 s23 s24 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r24 s24 s25 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r25 s25 s26 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r26 s26 s27 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r27 s27 s28 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r28 s28 s29 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r29 s29 s30 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r30 s30 s31 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r31 s31 s32 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r32 s32 s33 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r33 s33 s34 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r34 s34 s35 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r35 s35 s36 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r36 s36 s37 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r37 s37 s38 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r38 s38 s39 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r39 s39 s40 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r40 s40 s41 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r41 s41 s42 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r42 s42 s43 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r43 s43 s44 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r44 s44 s45 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r45 s45 s46 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r46 s46 s47 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r47 s47 s48 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r48 s48 s49 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r49 s49 s50 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r50 s50 s51 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r51 s51 s52 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r52 s52 s53 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r53 s53 s54 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r54 s54 s55 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r55 s55 s56 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r56 s56 s57 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r57 s57 s58 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r58 s58 s59 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r59 s59 s60 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r60 s60 s61 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r61 s61 s62 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r62 s62 s63 {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %
r63 s63 vdeth {100*rscale} $ 2 mv at 20 ua, 6.4 k keeps the 20-ohm bench sources to 0.6 %

* code complements
ninv0n c0b c0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 1, 2)} $ 64 switch gates of 8 fins, edge under 0.3 ns against a 128 ns code dwell
ninv0p c0b c0 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 2, 2)} $ same fins as the nmos, trip near mid-rail
ninv1n c1b c1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 3, 2)} $ 32 switch gates of 8 fins, edge under 0.3 ns against a 128 ns code dwell
ninv1p c1b c1 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 4, 2)} $ same fins as the nmos, trip near mid-rail
ninv2n c2b c2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 5, 2)} $ 16 switch gates of 12 fins, edge under 0.3 ns against a 128 ns code dwell
ninv2p c2b c2 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 6, 2)} $ same fins as the nmos, trip near mid-rail
ninv3n c3b c3 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 7, 2)} $ 8 switch gates of 16 fins, edge under 0.3 ns against a 128 ns code dwell
ninv3p c3b c3 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 8, 2)} $ same fins as the nmos, trip near mid-rail
ninv4n c4b c4 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 9, 2)} $ 4 switch gates of 24 fins, edge under 0.3 ns against a 128 ns code dwell
ninv4p c4b c4 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 10, 2)} $ same fins as the nmos, trip near mid-rail
ninv5n c5b c5 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 11, 2)} $ drives one nor gate
ninv5p c5b c5 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 12, 2)} $ same fins as the nmos
ninvcn caln cal_en vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 13, 2)} $ one switch gate, not timed
ninvcp caln cal_en avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 14, 2)} $ same fins as the nmos

* root enables
* both root switches open in calibration, so no string current flows through the calibration
* switch and the comparator inputs are shorted exactly
nnor0pa x0 c5 avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 15, 4)} $ series pair at twice the nmos fins
nnor0pb en0 cal_en x0 avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 16, 4)} $ series pair at twice the nmos fins
nnor0na en0 c5 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 17, 2)} $ one root gate of 32 fins, not timed
nnor0nb en0 cal_en vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 18, 2)} $ one root gate of 32 fins, not timed
nen0n en0b en0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 19, 2)} $ one root gate of 32 fins, not timed
nen0p en0b en0 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 20, 2)} $ same fins as the nmos
nnor1pa x1 c5b avdd avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 21, 4)} $ series pair at twice the nmos fins
nnor1pb en1 cal_en x1 avdd pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 22, 4)} $ series pair at twice the nmos fins
nnor1na en1 c5b vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 23, 2)} $ one root gate of 32 fins, not timed
nnor1nb en1 cal_en vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 24, 2)} $ one root gate of 32 fins, not timed
nen1n en1b en1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 25, 2)} $ one root gate of 32 fins, not timed
nen1p en1b en1 avdd avdd pmos_lvt l=20n nfin=2 delvtrand={mm_vt(unit, 26, 2)} $ same fins as the nmos

* selector tree
* fins grow toward the root, a quarter less series resistance than equal switches of the same total

* level 0
nsw0_0n vdetl c0b n1_0 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 27, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_0p vdetl c0 n1_0 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 28, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_1n s1 c0 n1_0 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 29, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_1p s1 c0b n1_0 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 30, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_2n s2 c0b n1_1 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 31, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_2p s2 c0 n1_1 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 32, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_3n s3 c0 n1_1 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 33, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_3p s3 c0b n1_1 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 34, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_4n s4 c0b n1_2 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 35, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_4p s4 c0 n1_2 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 36, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_5n s5 c0 n1_2 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 37, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_5p s5 c0b n1_2 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 38, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_6n s6 c0b n1_3 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 39, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_6p s6 c0 n1_3 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 40, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_7n s7 c0 n1_3 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 41, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_7p s7 c0b n1_3 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 42, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_8n s8 c0b n1_4 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 43, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_8p s8 c0 n1_4 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 44, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_9n s9 c0 n1_4 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 45, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_9p s9 c0b n1_4 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 46, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_10n s10 c0b n1_5 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 47, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_10p s10 c0 n1_5 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 48, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_11n s11 c0 n1_5 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 49, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_11p s11 c0b n1_5 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 50, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_12n s12 c0b n1_6 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 51, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_12p s12 c0 n1_6 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 52, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_13n s13 c0 n1_6 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 53, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_13p s13 c0b n1_6 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 54, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_14n s14 c0b n1_7 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 55, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_14p s14 c0 n1_7 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 56, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_15n s15 c0 n1_7 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 57, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_15p s15 c0b n1_7 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 58, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_16n s16 c0b n1_8 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 59, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_16p s16 c0 n1_8 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 60, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_17n s17 c0 n1_8 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 61, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_17p s17 c0b n1_8 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 62, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_18n s18 c0b n1_9 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 63, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_18p s18 c0 n1_9 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 64, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_19n s19 c0 n1_9 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 65, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_19p s19 c0b n1_9 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 66, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_20n s20 c0b n1_10 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 67, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_20p s20 c0 n1_10 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 68, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_21n s21 c0 n1_10 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 69, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_21p s21 c0b n1_10 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 70, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_22n s22 c0b n1_11 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 71, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_22p s22 c0 n1_11 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 72, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_23n s23 c0 n1_11 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 73, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_23p s23 c0b n1_11 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 74, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_24n s24 c0b n1_12 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 75, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_24p s24 c0 n1_12 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 76, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_25n s25 c0 n1_12 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 77, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_25p s25 c0b n1_12 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 78, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_26n s26 c0b n1_13 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 79, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_26p s26 c0 n1_13 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 80, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_27n s27 c0 n1_13 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 81, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_27p s27 c0b n1_13 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 82, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_28n s28 c0b n1_14 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 83, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_28p s28 c0 n1_14 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 84, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_29n s29 c0 n1_14 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 85, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_29p s29 c0b n1_14 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 86, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_30n s30 c0b n1_15 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 87, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_30p s30 c0 n1_15 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 88, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_31n s31 c0 n1_15 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 89, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_31p s31 c0b n1_15 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 90, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_32n s32 c0b n1_16 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 91, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_32p s32 c0 n1_16 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 92, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_33n s33 c0 n1_16 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 93, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_33p s33 c0b n1_16 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 94, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_34n s34 c0b n1_17 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 95, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_34p s34 c0 n1_17 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 96, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_35n s35 c0 n1_17 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 97, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_35p s35 c0b n1_17 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 98, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_36n s36 c0b n1_18 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 99, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_36p s36 c0 n1_18 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 100, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_37n s37 c0 n1_18 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 101, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_37p s37 c0b n1_18 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 102, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_38n s38 c0b n1_19 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 103, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_38p s38 c0 n1_19 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 104, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_39n s39 c0 n1_19 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 105, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_39p s39 c0b n1_19 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 106, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_40n s40 c0b n1_20 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 107, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_40p s40 c0 n1_20 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 108, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_41n s41 c0 n1_20 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 109, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_41p s41 c0b n1_20 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 110, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_42n s42 c0b n1_21 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 111, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_42p s42 c0 n1_21 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 112, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_43n s43 c0 n1_21 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 113, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_43p s43 c0b n1_21 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 114, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_44n s44 c0b n1_22 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 115, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_44p s44 c0 n1_22 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 116, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_45n s45 c0 n1_22 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 117, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_45p s45 c0b n1_22 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 118, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_46n s46 c0b n1_23 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 119, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_46p s46 c0 n1_23 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 120, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_47n s47 c0 n1_23 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 121, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_47p s47 c0b n1_23 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 122, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_48n s48 c0b n1_24 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 123, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_48p s48 c0 n1_24 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 124, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_49n s49 c0 n1_24 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 125, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_49p s49 c0b n1_24 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 126, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_50n s50 c0b n1_25 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 127, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_50p s50 c0 n1_25 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 128, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_51n s51 c0 n1_25 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 129, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_51p s51 c0b n1_25 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 130, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_52n s52 c0b n1_26 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 131, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_52p s52 c0 n1_26 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 132, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_53n s53 c0 n1_26 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 133, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_53p s53 c0b n1_26 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 134, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_54n s54 c0b n1_27 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 135, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_54p s54 c0 n1_27 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 136, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_55n s55 c0 n1_27 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 137, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_55p s55 c0b n1_27 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 138, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_56n s56 c0b n1_28 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 139, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_56p s56 c0 n1_28 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 140, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_57n s57 c0 n1_28 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 141, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_57p s57 c0b n1_28 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 142, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_58n s58 c0b n1_29 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 143, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_58p s58 c0 n1_29 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 144, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_59n s59 c0 n1_29 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 145, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_59p s59 c0b n1_29 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 146, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_60n s60 c0b n1_30 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 147, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_60p s60 c0 n1_30 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 148, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_61n s61 c0 n1_30 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 149, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_61p s61 c0b n1_30 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 150, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_62n s62 c0b n1_31 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 151, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_62p s62 c0 n1_31 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 152, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_63n s63 c0 n1_31 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 153, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw0_63p s63 c0b n1_31 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 154, 8)} $ 0.68 k on at 0.27-0.40 v, six in series

* level 1
nsw1_0n n1_0 c1b n2_0 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 155, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_0p n1_0 c1 n2_0 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 156, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_1n n1_1 c1 n2_0 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 157, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_1p n1_1 c1b n2_0 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 158, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_2n n1_2 c1b n2_1 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 159, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_2p n1_2 c1 n2_1 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 160, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_3n n1_3 c1 n2_1 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 161, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_3p n1_3 c1b n2_1 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 162, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_4n n1_4 c1b n2_2 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 163, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_4p n1_4 c1 n2_2 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 164, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_5n n1_5 c1 n2_2 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 165, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_5p n1_5 c1b n2_2 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 166, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_6n n1_6 c1b n2_3 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 167, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_6p n1_6 c1 n2_3 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 168, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_7n n1_7 c1 n2_3 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 169, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_7p n1_7 c1b n2_3 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 170, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_8n n1_8 c1b n2_4 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 171, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_8p n1_8 c1 n2_4 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 172, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_9n n1_9 c1 n2_4 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 173, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_9p n1_9 c1b n2_4 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 174, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_10n n1_10 c1b n2_5 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 175, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_10p n1_10 c1 n2_5 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 176, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_11n n1_11 c1 n2_5 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 177, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_11p n1_11 c1b n2_5 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 178, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_12n n1_12 c1b n2_6 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 179, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_12p n1_12 c1 n2_6 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 180, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_13n n1_13 c1 n2_6 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 181, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_13p n1_13 c1b n2_6 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 182, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_14n n1_14 c1b n2_7 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 183, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_14p n1_14 c1 n2_7 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 184, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_15n n1_15 c1 n2_7 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 185, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_15p n1_15 c1b n2_7 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 186, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_16n n1_16 c1b n2_8 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 187, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_16p n1_16 c1 n2_8 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 188, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_17n n1_17 c1 n2_8 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 189, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_17p n1_17 c1b n2_8 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 190, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_18n n1_18 c1b n2_9 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 191, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_18p n1_18 c1 n2_9 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 192, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_19n n1_19 c1 n2_9 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 193, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_19p n1_19 c1b n2_9 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 194, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_20n n1_20 c1b n2_10 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 195, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_20p n1_20 c1 n2_10 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 196, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_21n n1_21 c1 n2_10 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 197, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_21p n1_21 c1b n2_10 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 198, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_22n n1_22 c1b n2_11 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 199, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_22p n1_22 c1 n2_11 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 200, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_23n n1_23 c1 n2_11 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 201, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_23p n1_23 c1b n2_11 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 202, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_24n n1_24 c1b n2_12 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 203, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_24p n1_24 c1 n2_12 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 204, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_25n n1_25 c1 n2_12 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 205, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_25p n1_25 c1b n2_12 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 206, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_26n n1_26 c1b n2_13 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 207, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_26p n1_26 c1 n2_13 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 208, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_27n n1_27 c1 n2_13 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 209, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_27p n1_27 c1b n2_13 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 210, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_28n n1_28 c1b n2_14 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 211, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_28p n1_28 c1 n2_14 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 212, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_29n n1_29 c1 n2_14 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 213, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_29p n1_29 c1b n2_14 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 214, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_30n n1_30 c1b n2_15 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 215, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_30p n1_30 c1 n2_15 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 216, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_31n n1_31 c1 n2_15 vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 217, 8)} $ 0.68 k on at 0.27-0.40 v, six in series
nsw1_31p n1_31 c1b n2_15 avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 218, 8)} $ 0.68 k on at 0.27-0.40 v, six in series

* level 2
nsw2_0n n2_0 c2b n3_0 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 219, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_0p n2_0 c2 n3_0 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 220, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_1n n2_1 c2 n3_0 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 221, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_1p n2_1 c2b n3_0 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 222, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_2n n2_2 c2b n3_1 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 223, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_2p n2_2 c2 n3_1 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 224, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_3n n2_3 c2 n3_1 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 225, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_3p n2_3 c2b n3_1 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 226, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_4n n2_4 c2b n3_2 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 227, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_4p n2_4 c2 n3_2 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 228, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_5n n2_5 c2 n3_2 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 229, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_5p n2_5 c2b n3_2 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 230, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_6n n2_6 c2b n3_3 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 231, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_6p n2_6 c2 n3_3 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 232, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_7n n2_7 c2 n3_3 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 233, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_7p n2_7 c2b n3_3 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 234, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_8n n2_8 c2b n3_4 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 235, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_8p n2_8 c2 n3_4 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 236, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_9n n2_9 c2 n3_4 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 237, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_9p n2_9 c2b n3_4 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 238, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_10n n2_10 c2b n3_5 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 239, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_10p n2_10 c2 n3_5 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 240, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_11n n2_11 c2 n3_5 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 241, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_11p n2_11 c2b n3_5 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 242, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_12n n2_12 c2b n3_6 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 243, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_12p n2_12 c2 n3_6 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 244, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_13n n2_13 c2 n3_6 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 245, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_13p n2_13 c2b n3_6 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 246, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_14n n2_14 c2b n3_7 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 247, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_14p n2_14 c2 n3_7 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 248, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_15n n2_15 c2 n3_7 vss nmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 249, 12)} $ 0.45 k on at 0.27-0.40 v, six in series
nsw2_15p n2_15 c2b n3_7 avdd pmos_slvt l=20n nfin=12 delvtrand={mm_vt(unit, 250, 12)} $ 0.45 k on at 0.27-0.40 v, six in series

* level 3
nsw3_0n n3_0 c3b n4_0 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 251, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_0p n3_0 c3 n4_0 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 252, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_1n n3_1 c3 n4_0 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 253, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_1p n3_1 c3b n4_0 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 254, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_2n n3_2 c3b n4_1 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 255, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_2p n3_2 c3 n4_1 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 256, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_3n n3_3 c3 n4_1 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 257, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_3p n3_3 c3b n4_1 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 258, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_4n n3_4 c3b n4_2 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 259, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_4p n3_4 c3 n4_2 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 260, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_5n n3_5 c3 n4_2 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 261, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_5p n3_5 c3b n4_2 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 262, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_6n n3_6 c3b n4_3 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 263, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_6p n3_6 c3 n4_3 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 264, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_7n n3_7 c3 n4_3 vss nmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 265, 16)} $ 0.34 k on at 0.27-0.40 v, six in series
nsw3_7p n3_7 c3b n4_3 avdd pmos_slvt l=20n nfin=16 delvtrand={mm_vt(unit, 266, 16)} $ 0.34 k on at 0.27-0.40 v, six in series

* level 4
nsw4_0n n4_0 c4b n5_0 vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 267, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_0p n4_0 c4 n5_0 avdd pmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 268, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_1n n4_1 c4 n5_0 vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 269, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_1p n4_1 c4b n5_0 avdd pmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 270, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_2n n4_2 c4b n5_1 vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 271, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_2p n4_2 c4 n5_1 avdd pmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 272, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_3n n4_3 c4 n5_1 vss nmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 273, 24)} $ 0.23 k on at 0.27-0.40 v, six in series
nsw4_3p n4_3 c4b n5_1 avdd pmos_slvt l=20n nfin=24 delvtrand={mm_vt(unit, 274, 24)} $ 0.23 k on at 0.27-0.40 v, six in series

* level 5
nsw5_0n n5_0 en0 tap vss nmos_slvt l=20n nfin=32 delvtrand={mm_vt(unit, 275, 32)} $ 0.17 k on at 0.27-0.40 v, six in series
nsw5_0p n5_0 en0b tap avdd pmos_slvt l=20n nfin=32 delvtrand={mm_vt(unit, 276, 32)} $ 0.17 k on at 0.27-0.40 v, six in series
nsw5_1n n5_1 en1 tap vss nmos_slvt l=20n nfin=32 delvtrand={mm_vt(unit, 277, 32)} $ 0.17 k on at 0.27-0.40 v, six in series
nsw5_1p n5_1 en1b tap avdd pmos_slvt l=20n nfin=32 delvtrand={mm_vt(unit, 278, 32)} $ 0.17 k on at 0.27-0.40 v, six in series

* calibration short
ncaln half cal_en tap vss nmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 279, 8)} $ 0.68 k, carries no dc, only settles the tap cap
ncalp half caln tap avdd pmos_slvt l=20n nfin=8 delvtrand={mm_vt(unit, 280, 8)} $ 0.68 k, carries no dc, only settles the tap cap

* tap hold
ctap tap vss {2p*cscale} $ 1.3 fc of kick (ff) moves it 0.77 mv p-p, within +-0.5 mv

* wiring
cw_vdeth vdeth vss {cwire} $ wire estimate
cw_vdetl vdetl vss {cwire} $ wire estimate
cw_c5 c5 vss {cwire} $ wire estimate
cw_c4 c4 vss {cwire} $ wire estimate
cw_c3 c3 vss {cwire} $ wire estimate
cw_c2 c2 vss {cwire} $ wire estimate
cw_c1 c1 vss {cwire} $ wire estimate
cw_c0 c0 vss {cwire} $ wire estimate
cw_half half vss {cwire} $ wire estimate
cw_cal_en cal_en vss {cwire} $ wire estimate
cw_tap tap vss {cwire} $ wire estimate
cw_avdd avdd vss {cwire} $ wire estimate
cw_s1 s1 vss {cwire} $ wire estimate
cw_s2 s2 vss {cwire} $ wire estimate
cw_s3 s3 vss {cwire} $ wire estimate
cw_s4 s4 vss {cwire} $ wire estimate
cw_s5 s5 vss {cwire} $ wire estimate
cw_s6 s6 vss {cwire} $ wire estimate
cw_s7 s7 vss {cwire} $ wire estimate
cw_s8 s8 vss {cwire} $ wire estimate
cw_s9 s9 vss {cwire} $ wire estimate
cw_s10 s10 vss {cwire} $ wire estimate
cw_s11 s11 vss {cwire} $ wire estimate
cw_s12 s12 vss {cwire} $ wire estimate
cw_s13 s13 vss {cwire} $ wire estimate
cw_s14 s14 vss {cwire} $ wire estimate
cw_s15 s15 vss {cwire} $ wire estimate
cw_s16 s16 vss {cwire} $ wire estimate
cw_s17 s17 vss {cwire} $ wire estimate
cw_s18 s18 vss {cwire} $ wire estimate
cw_s19 s19 vss {cwire} $ wire estimate
cw_s20 s20 vss {cwire} $ wire estimate
cw_s21 s21 vss {cwire} $ wire estimate
cw_s22 s22 vss {cwire} $ wire estimate
cw_s23 s23 vss {cwire} $ wire estimate
cw_s24 s24 vss {cwire} $ wire estimate
cw_s25 s25 vss {cwire} $ wire estimate
cw_s26 s26 vss {cwire} $ wire estimate
cw_s27 s27 vss {cwire} $ wire estimate
cw_s28 s28 vss {cwire} $ wire estimate
cw_s29 s29 vss {cwire} $ wire estimate
cw_s30 s30 vss {cwire} $ wire estimate
cw_s31 s31 vss {cwire} $ wire estimate
cw_s32 s32 vss {cwire} $ wire estimate
cw_s33 s33 vss {cwire} $ wire estimate
cw_s34 s34 vss {cwire} $ wire estimate
cw_s35 s35 vss {cwire} $ wire estimate
cw_s36 s36 vss {cwire} $ wire estimate
cw_s37 s37 vss {cwire} $ wire estimate
cw_s38 s38 vss {cwire} $ wire estimate
cw_s39 s39 vss {cwire} $ wire estimate
cw_s40 s40 vss {cwire} $ wire estimate
cw_s41 s41 vss {cwire} $ wire estimate
cw_s42 s42 vss {cwire} $ wire estimate
cw_s43 s43 vss {cwire} $ wire estimate
cw_s44 s44 vss {cwire} $ wire estimate
cw_s45 s45 vss {cwire} $ wire estimate
cw_s46 s46 vss {cwire} $ wire estimate
cw_s47 s47 vss {cwire} $ wire estimate
cw_s48 s48 vss {cwire} $ wire estimate
cw_s49 s49 vss {cwire} $ wire estimate
cw_s50 s50 vss {cwire} $ wire estimate
cw_s51 s51 vss {cwire} $ wire estimate
cw_s52 s52 vss {cwire} $ wire estimate
cw_s53 s53 vss {cwire} $ wire estimate
cw_s54 s54 vss {cwire} $ wire estimate
cw_s55 s55 vss {cwire} $ wire estimate
cw_s56 s56 vss {cwire} $ wire estimate
cw_s57 s57 vss {cwire} $ wire estimate
cw_s58 s58 vss {cwire} $ wire estimate
cw_s59 s59 vss {cwire} $ wire estimate
cw_s60 s60 vss {cwire} $ wire estimate
cw_s61 s61 vss {cwire} $ wire estimate
cw_s62 s62 vss {cwire} $ wire estimate
cw_s63 s63 vss {cwire} $ wire estimate
cw_c0b c0b vss {cwire} $ wire estimate
cw_c1b c1b vss {cwire} $ wire estimate
cw_c2b c2b vss {cwire} $ wire estimate
cw_c3b c3b vss {cwire} $ wire estimate
cw_c4b c4b vss {cwire} $ wire estimate
cw_c5b c5b vss {cwire} $ wire estimate
cw_caln caln vss {cwire} $ wire estimate
cw_x0 x0 vss {cwire} $ wire estimate
cw_en0 en0 vss {cwire} $ wire estimate
cw_en0b en0b vss {cwire} $ wire estimate
cw_x1 x1 vss {cwire} $ wire estimate
cw_en1 en1 vss {cwire} $ wire estimate
cw_en1b en1b vss {cwire} $ wire estimate
cw_n1_0 n1_0 vss {cwire} $ wire estimate
cw_n1_1 n1_1 vss {cwire} $ wire estimate
cw_n1_2 n1_2 vss {cwire} $ wire estimate
cw_n1_3 n1_3 vss {cwire} $ wire estimate
cw_n1_4 n1_4 vss {cwire} $ wire estimate
cw_n1_5 n1_5 vss {cwire} $ wire estimate
cw_n1_6 n1_6 vss {cwire} $ wire estimate
cw_n1_7 n1_7 vss {cwire} $ wire estimate
cw_n1_8 n1_8 vss {cwire} $ wire estimate
cw_n1_9 n1_9 vss {cwire} $ wire estimate
cw_n1_10 n1_10 vss {cwire} $ wire estimate
cw_n1_11 n1_11 vss {cwire} $ wire estimate
cw_n1_12 n1_12 vss {cwire} $ wire estimate
cw_n1_13 n1_13 vss {cwire} $ wire estimate
cw_n1_14 n1_14 vss {cwire} $ wire estimate
cw_n1_15 n1_15 vss {cwire} $ wire estimate
cw_n1_16 n1_16 vss {cwire} $ wire estimate
cw_n1_17 n1_17 vss {cwire} $ wire estimate
cw_n1_18 n1_18 vss {cwire} $ wire estimate
cw_n1_19 n1_19 vss {cwire} $ wire estimate
cw_n1_20 n1_20 vss {cwire} $ wire estimate
cw_n1_21 n1_21 vss {cwire} $ wire estimate
cw_n1_22 n1_22 vss {cwire} $ wire estimate
cw_n1_23 n1_23 vss {cwire} $ wire estimate
cw_n1_24 n1_24 vss {cwire} $ wire estimate
cw_n1_25 n1_25 vss {cwire} $ wire estimate
cw_n1_26 n1_26 vss {cwire} $ wire estimate
cw_n1_27 n1_27 vss {cwire} $ wire estimate
cw_n1_28 n1_28 vss {cwire} $ wire estimate
cw_n1_29 n1_29 vss {cwire} $ wire estimate
cw_n1_30 n1_30 vss {cwire} $ wire estimate
cw_n1_31 n1_31 vss {cwire} $ wire estimate
cw_n2_0 n2_0 vss {cwire} $ wire estimate
cw_n2_1 n2_1 vss {cwire} $ wire estimate
cw_n2_2 n2_2 vss {cwire} $ wire estimate
cw_n2_3 n2_3 vss {cwire} $ wire estimate
cw_n2_4 n2_4 vss {cwire} $ wire estimate
cw_n2_5 n2_5 vss {cwire} $ wire estimate
cw_n2_6 n2_6 vss {cwire} $ wire estimate
cw_n2_7 n2_7 vss {cwire} $ wire estimate
cw_n2_8 n2_8 vss {cwire} $ wire estimate
cw_n2_9 n2_9 vss {cwire} $ wire estimate
cw_n2_10 n2_10 vss {cwire} $ wire estimate
cw_n2_11 n2_11 vss {cwire} $ wire estimate
cw_n2_12 n2_12 vss {cwire} $ wire estimate
cw_n2_13 n2_13 vss {cwire} $ wire estimate
cw_n2_14 n2_14 vss {cwire} $ wire estimate
cw_n2_15 n2_15 vss {cwire} $ wire estimate
cw_n3_0 n3_0 vss {cwire} $ wire estimate
cw_n3_1 n3_1 vss {cwire} $ wire estimate
cw_n3_2 n3_2 vss {cwire} $ wire estimate
cw_n3_3 n3_3 vss {cwire} $ wire estimate
cw_n3_4 n3_4 vss {cwire} $ wire estimate
cw_n3_5 n3_5 vss {cwire} $ wire estimate
cw_n3_6 n3_6 vss {cwire} $ wire estimate
cw_n3_7 n3_7 vss {cwire} $ wire estimate
cw_n4_0 n4_0 vss {cwire} $ wire estimate
cw_n4_1 n4_1 vss {cwire} $ wire estimate
cw_n4_2 n4_2 vss {cwire} $ wire estimate
cw_n4_3 n4_3 vss {cwire} $ wire estimate
cw_n5_0 n5_0 vss {cwire} $ wire estimate
cw_n5_1 n5_1 vss {cwire} $ wire estimate
.ends

* junction-rule check cases: each line below breaks the rule in one way and must be reported
nbad_missing d g s b nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 1, 4)} asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} $ no pdej
nbad_nfin d g s b nmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 2, 4)} asej={jn_a(2, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ asej of two fins on a four-fin device
nbad_swapped d g s b pmos_lvt l=20n nfin=4 delvtrand={mm_vt(unit, 3, 4)} asej={jn_a(4, 1, 1)} adej={jn_a(4, 1, 0)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ source and drain areas swapped
nbad_bare d g s b nmos_slvt l=20n nfin=24 $ none of the four
nbad_expression d g s b nmos_lvt l=20n nfin={fins} delvtrand=0 asej={jn_a(4, 1, 0)} adej={jn_a(4, 1, 1)} psej={jn_p(4, 1, 0)} pdej={jn_p(4, 1, 1)} $ fin count not a number, so the rule cannot be checked

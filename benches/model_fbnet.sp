* model_fbnet: admittances of one feedback network
* ------------------------------------------------------------------
* model_fbnet.sp
* Series and shunt admittances of one feedback network
* ------------------------------------------------------------------

.include $ROOT/build/xschem/tia_fbnet.spice

* ends held at the listening input and output levels, so the gain switch
* sees its own V_GS; the model bench sets them and the gain mode
.param da=1 db=0
.param gain_lo=0 va0=0.6 vb0=0.9
xfb    a b 0 lo tia_fbnet
va     a 0 dc {va0} ac {da}
vb     b 0 dc {vb0} ac {db}
vlo    lo 0 {gain_lo * vccd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
ac dec 10 1k 100meg
let yaa = -i(va)
let yba = -i(vb)
wrdata y_fbnet_a.dat yaa yba

alterparam da=0
alterparam db=1
reset
ac dec 10 1k 100meg
let yab = -i(va)
let ybb = -i(vb)
wrdata y_fbnet_b.dat yab ybb
.endc
.end

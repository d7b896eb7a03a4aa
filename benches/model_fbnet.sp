* model_fbnet: admittances of one feedback network
* ------------------------------------------------------------------
* model_fbnet.sp
* Series and shunt admittances of one feedback network
* ------------------------------------------------------------------

.include $ROOT/build/xschem/tia_fbnet.spice

* one end driven, the other held at ground, both through sources
.param da=1 db=0
xfb    a b 0 0 tia_fbnet
va     a 0 dc 0 ac {da}
vb     b 0 dc 0 ac {db}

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

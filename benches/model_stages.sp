* model_stages: differential admittances of the two stages
* ------------------------------------------------------------------
* model_stages.sp
* Admittances of the amplifier's input, a and output nodes
* ------------------------------------------------------------------

.include $ROOT/benches/model_harness.spice

* The feedback is closed for DC alone, so the operating point is the
* listening one while every node is held at AC ground by 1 F.
lfbp   inp outn 1e6
lfbn   inn outp 1e6

.param ai=0 aa=0 ao=0
vsip   nsip 0 dc 0 ac {ai}
vsin   nsin 0 dc 0 ac {-ai}
csip   nsip inp 1
csin   nsin inn 1
vsap   nsap 0 dc 0 ac {aa}
vsan   nsan 0 dc 0 ac {-aa}
*@ csap nsap node(xcore.ap) 1
*@ csan nsan node(xcore.an) 1
vsop   nsop 0 dc 0 ac {ao}
vson   nson 0 dc 0 ac {-ao}
csop   nsop outp 1
cson   nson outn 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op

* live operating point: input-pair tail above half its 20 uA
*@ let itail = abs(id(xcore.xfc.xmt))
echo "itail_ua = $&itail"
if itail < 10u
  echo "dead operating point, no figures"
  quit
end

* operating point of the nodes the model is built around
let op_inp = v(inp)
let op_inn = v(inn)
*@ let op_ap = v(node(xcore.ap))
*@ let op_an = v(node(xcore.an))
let op_outp = v(outp)
let op_outn = v(outn)
*@ let op_gm_pair = gm(xcore.xfc.xm1)
*@ let op_gds_load = gds(xcore.xfc.xmp1)
*@ let op_id_pair = abs(id(xcore.xfc.xm1))
*@ let op_gm_mp = gm(xcore.xabp.xmp)
*@ let op_gm_mn = gm(xcore.xabp.xmn)
*@ let op_id_mn = abs(id(xcore.xabp.xmn))
echo "op_inp = $&op_inp"
echo "op_inn = $&op_inn"
echo "op_ap = $&op_ap"
echo "op_an = $&op_an"
echo "op_outp = $&op_outp"
echo "op_outn = $&op_outn"
echo "op_gm_pair = $&op_gm_pair"
echo "op_gds_load = $&op_gds_load"
echo "op_id_pair = $&op_id_pair"
echo "op_gm_mp = $&op_gm_mp"
echo "op_gm_mn = $&op_gm_mn"
echo "op_id_mn = $&op_id_mn"

* Each run drives one node pair differentially with the others shorted.
* The columns are the differential currents into the amplifier's nodes.
alterparam ai=1
reset
ac dec 10 1k 100meg
let yii = -(i(vsip) - i(vsin)) / 2
let yai = -(i(vsap) - i(vsan)) / 2
let yoi = -(i(vsop) - i(vson)) / 2
wrdata y_input.dat yii yai yoi

alterparam ai=0
alterparam aa=1
reset
ac dec 10 1k 100meg
let yia = -(i(vsip) - i(vsin)) / 2
let yaa = -(i(vsap) - i(vsan)) / 2
let yoa = -(i(vsop) - i(vson)) / 2
wrdata y_a.dat yia yaa yoa

alterparam aa=0
alterparam ao=1
reset
ac dec 10 1k 100meg
let yio = -(i(vsip) - i(vsin)) / 2
let yao = -(i(vsap) - i(vsan)) / 2
let yoo = -(i(vsop) - i(vson)) / 2
wrdata y_output.dat yio yao yoo
.endc
.end

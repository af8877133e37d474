* Behavioural comparators and driver switches of both channels, standing in for the transistor comparator and driver.
* Comparator: on at ac_x > vout - 20 mV once armed (ac_x < vout - 0.2 V, hold = 0.4 carrier periods after the last turn-off: no re-arm in the off-time ring); after
* 3 ns of blanking 'up' once its switch current passes 3 mA; off when up and isw + tau*d(isw)/dt < 0 (a lead over the
* 1 ns delay, as the turn-off advance settles to), or at isw < 0.
.param sw_tran=1
.subckt idealcmp acx vo ix drv actp tau=1.2n hold=28n
bst 0 st i = sw_tran*2e-2*(((v(pk)>0.5 && v(ixp)<0) || (v(bk)>0.5 && v(ix)<0)) ? -v(st) : ((v(arm)>0.5 && v(acx)>v(vo)-0.02) ? (1-v(st)) : ((v(st)>0.5) ? (1-v(st)) : -v(st))))
cst st 0 1p
bixp ixp 0 v = v(ix) + tau*ddt(v(ix))
rst st 0 100meg
bpk 0 pk i = sw_tran*2e-2*((v(st)<0.1) ? -v(pk) : ((v(bk)>0.5 && v(ix)>0.003) ? (1-v(pk)) : ((v(pk)>0.5) ? (1-v(pk)) : -v(pk))))
cpk pk 0 1p
rpk pk 0 100meg
ebk sbk 0 st 0 1
rbk sbk bk 1k
cbk bk 0 4p
barm 0 arm i = sw_tran*2e-2*((v(acx)<v(vo)-0.2 && v(tb)<0.1) ? (1-v(arm)) : ((v(st)>0.5) ? -v(arm) : ((v(arm)>0.5) ? (1-v(arm)) : -v(arm))))
carm arm 0 1p
rarm arm 0 100meg
etb stb 0 st 0 1
rtb stb tb 1k
ctb tb 0 {hold/2.3/1k}
est sb 0 st 0 1
rsb sb si 50
tdl si 0 so 0 z0=50 td=0.8n
rso so 0 50
bdrv drv0 0 v = v(actp)*0.5*(1+tanh(20*(v(so)-0.25)))
rdrv drv0 drv 1k
cdrv drv 0 0.2p
.ends idealcmp
* Driver stand-in: g to vgl through 1.5 ohm while drv is high, to w while low. Transient (sw_tran = 1): XSPICE
* switches graded logarithmically over drv 0.8-2.5 V (smooth edges); .ac (sw_tran = 0): the switches open and the gate
* tied to w by 1.5 ohm, the comparator's regenerative states off (a graded switch or a regenerative state at the
* operating point corrupts the loop's .ac)
.subckt swdrv drv g w vgl vo
aon %vd(drv 0) %gd(g vgl) swon
aoff %vd(drv 0) %gd(g w) swoff
.model swon aswitch(cntl_off=0.8 cntl_on=2.5 r_off=1e9 r_on={1.5 + (1 - sw_tran)*1e9} log=TRUE)
.model swoff aswitch(cntl_off=2.5 cntl_on=0.8 r_off=1e9 r_on={1.5 + (1 - sw_tran)*1e9} log=TRUE)
rac g w {1.5 + sw_tran*1e12}
.ends swdrv
bixa ixa 0 v = i(v.xbr.vsa)
bixb ixb 0 v = i(v.xbr.vsb)
xcmpa ac1 vout ixa drva vact idealcmp hold={0.4/fc}
xcmpb ac2 vout ixb drvb vact idealcmp hold={0.4/fc}
xdrva drva ga wa vgla vout swdrv
xdrvb drvb gb wb vglb vout swdrv
.ic v(xcmpa.st)=0 v(xcmpb.st)=0 v(xcmpa.arm)=0 v(xcmpb.arm)=0 v(xcmpa.pk)=0 v(xcmpb.pk)=0 v(xcmpa.bk)=0 v(xcmpb.bk)=0

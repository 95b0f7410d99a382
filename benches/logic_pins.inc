* =============================================================================
* logic_pins.inc: range, comp, lag, leak and C-fast pins through 1 kOhm
* =============================================================================

rrange   range_drv range   1k
rcomp0   comp0_drv comp0   1k
rcomp1   comp1_drv comp1   1k
rcomp2   comp2_drv comp2   1k
rcomp3   comp3_drv comp3   1k
rcomp4   comp4_drv comp4   1k
rcomp5   comp5_drv comp5   1k
rlag0    lag0_drv  lag0    1k
rlag1    lag1_drv  lag1    1k
rlag2    lag2_drv  lag2    1k
rlag3    lag3_drv  lag3    1k
rlag4    lag4_drv  lag4    1k
rlag5    lag5_drv  lag5    1k
rleak0   leak0_drv leak0   1k
rleak1   leak1_drv leak1   1k
rleak2   leak2_drv leak2   1k
rleak3   leak3_drv leak3   1k
rleak4   leak4_drv leak4   1k
rleak5   leak5_drv leak5   1k
rcfast0  cfast0_drv cfast0  1k
rcfast1  cfast1_drv cfast1  1k
rcfast2  cfast2_drv cfast2  1k
rcfast3  cfast3_drv cfast3  1k
rcfast4  cfast4_drv cfast4  1k
rcfast5  cfast5_drv cfast5  1k
rcfast6  cfast6_drv cfast6  1k

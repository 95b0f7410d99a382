* =============================================================================
* static_logic.inc: range, comp, lag, leak and C-fast codes from parameters
* =============================================================================

.param range_bit = 1  comp_code = 0  lag_code = 10  leak_code = 0  cfast_code = 0  logic_high = 3.3

vrange   range_drv 0 {logic_high * range_bit}
vcomp0   comp0_drv 0 {logic_high * (floor(comp_code / 1)  - 2 * floor(comp_code / 2))}
vcomp1   comp1_drv 0 {logic_high * (floor(comp_code / 2)  - 2 * floor(comp_code / 4))}
vcomp2   comp2_drv 0 {logic_high * (floor(comp_code / 4)  - 2 * floor(comp_code / 8))}
vcomp3   comp3_drv 0 {logic_high * (floor(comp_code / 8)  - 2 * floor(comp_code / 16))}
vcomp4   comp4_drv 0 {logic_high * (floor(comp_code / 16) - 2 * floor(comp_code / 32))}
vcomp5   comp5_drv 0 {logic_high * (floor(comp_code / 32) - 2 * floor(comp_code / 64))}
vlag0    lag0_drv  0 {logic_high * (floor(lag_code / 1)   - 2 * floor(lag_code / 2))}
vlag1    lag1_drv  0 {logic_high * (floor(lag_code / 2)   - 2 * floor(lag_code / 4))}
vlag2    lag2_drv  0 {logic_high * (floor(lag_code / 4)   - 2 * floor(lag_code / 8))}
vlag3    lag3_drv  0 {logic_high * (floor(lag_code / 8)   - 2 * floor(lag_code / 16))}
vlag4    lag4_drv  0 {logic_high * (floor(lag_code / 16)  - 2 * floor(lag_code / 32))}
vlag5    lag5_drv  0 {logic_high * (floor(lag_code / 32)  - 2 * floor(lag_code / 64))}
vleak0   leak0_drv 0 {logic_high * (floor(leak_code / 1)   - 2 * floor(leak_code / 2))}
vleak1   leak1_drv 0 {logic_high * (floor(leak_code / 2)   - 2 * floor(leak_code / 4))}
vleak2   leak2_drv 0 {logic_high * (floor(leak_code / 4)   - 2 * floor(leak_code / 8))}
vleak3   leak3_drv 0 {logic_high * (floor(leak_code / 8)   - 2 * floor(leak_code / 16))}
vleak4   leak4_drv 0 {logic_high * (floor(leak_code / 16)  - 2 * floor(leak_code / 32))}
vleak5   leak5_drv 0 {logic_high * (floor(leak_code / 32)  - 2 * floor(leak_code / 64))}
vcfast0  cfast0_drv 0 {logic_high * (floor(cfast_code / 1)   - 2 * floor(cfast_code / 2))}
vcfast1  cfast1_drv 0 {logic_high * (floor(cfast_code / 2)   - 2 * floor(cfast_code / 4))}
vcfast2  cfast2_drv 0 {logic_high * (floor(cfast_code / 4)   - 2 * floor(cfast_code / 8))}
vcfast3  cfast3_drv 0 {logic_high * (floor(cfast_code / 8)   - 2 * floor(cfast_code / 16))}
vcfast4  cfast4_drv 0 {logic_high * (floor(cfast_code / 16)  - 2 * floor(cfast_code / 32))}
vcfast5  cfast5_drv 0 {logic_high * (floor(cfast_code / 32)  - 2 * floor(cfast_code / 64))}
vcfast6  cfast6_drv 0 {logic_high * (floor(cfast_code / 64)  - 2 * floor(cfast_code / 128))}

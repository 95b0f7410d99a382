* a6_feedback: divider ratio of A6's gain network
* =============================================================================
* a6_feedback.sp: DC ratio of A6's gain network, sum open
* =============================================================================

vref    vref      0        {vref}

* fb half a volt above vref, as vn at a large step
vfb     fb        vref     0.5
xnet    0 vref sum fb  a6_feedback

.control
op
let ratio = (v(sum) - v(vref)) / (v(fb) - v(vref))
echo "ratio = $&ratio"
.endc

.end

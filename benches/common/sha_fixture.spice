* sample-and-hold fixture: trim pins, clocks, input and load
* The clocks start in hold, so the operating point is the frozen hold state that sha_state.spice defines.
.param period=50n code=3 vstep=0.5 track=0
.param edge=150p gap=1n advance=0.5n
.param high={period/2-gap} vcm={vdd/2}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* static trim pins
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}

* clocks through 50 ohm with 150 ps edges: hold first, then track from period/2
* track=1 gives the frozen track state at DC, for a .noise; it is never used in a transient.
vph2 ph2src 0 pulse({vdd*(1-track)} 0 {high} {edge} {edge} {period-high-edge} {period})
vph1 ph1src 0 pulse({vdd*track} {vdd} {period/2} {edge} {edge} {high-edge} {period})
vph1a ph1asrc 0 pulse({vdd*track} {vdd} {period/2} {edge} {edge} {high-edge-advance} {period})
rph1 ph1src ph1 50
rph1a ph1asrc ph1a 50
rph2 ph2src ph2 50

* alternate levels of +-vstep/2 per side, moving at the start of each hold
vinp inpsrc 0 ac 0 pulse({vcm-vstep/2} {vcm+vstep/2} {period} {edge} {edge} {period-edge} {2*period})
vinn innsrc 0 pulse({vcm+vstep/2} {vcm-vstep/2} {period} {edge} {edge} {period-edge} {2*period})
rinp inpsrc inp 50
rinn innsrc inn 50

* next stage
cloadp outp 0 2p
cloadn outn 0 2p

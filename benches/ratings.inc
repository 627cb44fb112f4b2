* ratings of every g5v0d10v5 device and MIM capacitor in auxpump and mainpump
* Read inside the .control section of a stage deck, after the deck has set window.
* Each device is listed as name, drain, gate, source and well, and each capacitor as name and
* plates. v(0) is not a vector, so the reservoirs to ground use a zero vector. The loops
* compare with lt and gt because < and > redirect in a control line.
let ground = 0*time
set hv = ( xa.xms1 g1 xa.kb n1 xa.x1 xa.xmxa1 vdd n1 xa.x1 xa.x1 xa.xmxb1 n1 vdd xa.x1 xa.x1 )
set hv = ( $hv xa.xms2 g2 n1 n2 xa.x2 xa.xmxa2 n1 n2 xa.x2 xa.x2 xa.xmxb2 n2 n1 xa.x2 xa.x2 )
set hv = ( $hv xa.xms3 g3 n2 n3 xa.x3 xa.xmxa3 n2 n3 xa.x3 xa.x3 xa.xmxb3 n3 n2 xa.x3 xa.x3 )
set hv = ( $hv xa.xms4 g4 n3 n4 xa.x4 xa.xmxa4 n3 n4 xa.x4 xa.x4 xa.xmxb4 n4 n3 xa.x4 xa.x4 )
set hv = ( $hv xa.xms5 g5 n4 vlcd xa.x5 xa.xmxa5 n4 vlcd xa.x5 xa.x5 xa.xmxb5 vlcd n4 xa.x5 xa.x5 )
set hv = ( $hv xa.xmg1 g1 xa.tx1 vdd xa.x1 xa.xmrtx1 xa.tx1 off xa.x1 xa.x1 )
set hv = ( $hv xa.xmtx1 xa.x1 xa.tx1 vdd xa.x1 )
set hv = ( $hv xa.xmntx1 xa.tx1 off ground ground xa.xmfx2 vdd vdd xa.x2 ground )
set hv = ( $hv xa.xmfx3 vdd vdd xa.x3 ground xa.xmfx4 vdd vdd xa.x4 ground xa.xmfx5 vdd vdd xa.x5 ground )
set hv = ( $hv xm.xm1 n1 g1 vdd xm.w1 xm.xmh1 n1 xm.h1 xm.w1 xm.w1 )
set hv = ( $hv xm.xmt1 xm.w1 xm.tw1 vdd xm.w1 xm.xmth1 xm.h1 xm.tw1 xm.w1 xm.w1 )
set hv = ( $hv xm.xmp1 ground xm.tw1 n1 xm.w1 xm.xmrt1 xm.tw1 off xm.w1 xm.w1 )
set hv = ( $hv xm.xmnt1 xm.tw1 off ground ground xm.xmf2 vdd vdd xm.w2 ground )
set hv = ( $hv xm.xmf3 vdd vdd xm.w3 ground xm.xmf4 vdd vdd xm.w4 ground xm.xmf5 vdd vdd xm.w5 ground )
set hv = ( $hv xm.xmrh1 xm.h1 g2 xm.w1 xm.w1 )
set hv = ( $hv xm.xm2 n2 g2 n1 xm.w2 xm.xmh2 n2 xm.h2 xm.w2 xm.w2 )
set hv = ( $hv xm.xmrh2 xm.h2 g3 xm.w2 xm.w2 )
set hv = ( $hv xm.xm3 n3 g3 n2 xm.w3 xm.xmh3 n3 xm.h3 xm.w3 xm.w3 )
set hv = ( $hv xm.xmrh3 xm.h3 g4 xm.w3 xm.w3 )
set hv = ( $hv xm.xm4 n4 g4 n3 xm.w4 xm.xmh4 n4 xm.h4 xm.w4 xm.w4 )
set hv = ( $hv xm.xmrh4 xm.h4 g5 xm.w4 xm.w4 )
set hv = ( $hv xm.xmr vlcd g5 n4 xm.w5 xm.xmh5 n4 xm.h5 xm.w5 xm.w5 )
set hv = ( $hv xm.xmrh5 xm.h5 g5 xm.w5 xm.w5 )
set mim = ( xa.xcb1 g1 kbn xa.xca2 g2 kan xa.xcb3 g3 kbn xa.xca4 g4 kan xa.xcb5 g5 kbn )
set mim = ( $mim xm.xck1a-g n1 k1 xm.xck2a-g n2 k2 xm.xck3a-g n3 k3 xm.xck4a-g n4 k4 )
set mim = ( $mim xm.xch1 xm.h1 wan xm.xch2 xm.h2 wbn xm.xch3 xm.h3 wan xm.xch4 xm.h4 wbn xm.xch5 xm.h5 wbn )
set mim = ( $mim xm.xcw1 xm.w1 ground xm.xcw2 xm.w2 ground xm.xcw3 xm.w3 vdd xm.xcw4 xm.w4 vdd xm.xcw5 xm.w5 vdd )

let gate_worst = 0
let drain_worst = 0
set gate_device = none
set gate_pair = none
set drain_device = none
let slot = 0
foreach word $hv
  if slot = 0
    set device = $word
  end
  if slot = 1
    set drain = $word
  end
  if slot = 2
    set gate = $word
  end
  if slot = 3
    set source = $word
  end
  if slot = 4
    let gs = vecmax(window*abs(v($gate)-v($source)))
    let gd = vecmax(window*abs(v($gate)-v($drain)))
    let gw = vecmax(window*abs(v($gate)-v($word)))
    let ds = vecmax(window*abs(v($drain)-v($source)))
    if gs gt gate_worst
      let gate_worst = gs
      set gate_device = $device
      set gate_pair = source
    end
    if gd gt gate_worst
      let gate_worst = gd
      set gate_device = $device
      set gate_pair = drain
    end
    if gw gt gate_worst
      let gate_worst = gw
      set gate_device = $device
      set gate_pair = well
    end
    if ds gt drain_worst
      let drain_worst = ds
      set drain_device = $device
    end
  end
  let slot = (slot+1)*(slot lt 4)
end

let mim_worst = 0
set mim_device = none
let slot = 0
foreach word $mim
  if slot = 0
    set device = $word
  end
  if slot = 1
    set plate = $word
  end
  if slot = 2
    let across = vecmax(window*abs(v($plate)-v($word)))
    if across gt mim_worst
      let mim_worst = across
      set mim_device = $device
    end
  end
  let slot = (slot+1)*(slot lt 2)
end
echo "worst g5v0d10v5 gate: $gate_device, gate to $gate_pair"
echo "hv_gate_max_v = $&gate_worst"
echo "worst g5v0d10v5 drain to source: $drain_device"
echo "hv_drain_max_v = $&drain_worst"
echo "worst MIM capacitor: $mim_device"
echo "mim_max_v = $&mim_worst"

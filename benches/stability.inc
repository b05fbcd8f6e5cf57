* Loop-gain probes and runs of the stability testbenches
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0
+ drive_a1 drive_a2 drive_b1 drive_b2 load_b1 load_b2 drive_c1 drive_c2 load_c1 load_c2
+ load_k1 load_k2 tia_core

* Probes at each break: vt in series from the driving side to the load side,
* it into the load side. Loops a, b, c break at the op-amp outputs, loop k
* between OpampB and the C_IN banks (load_b2 drives load_k1, crossed).
vta1 outp drive_a1 dc 0 ac 0
ita1 0 outp dc 0 ac 0
vta2 outn drive_a2 dc 0 ac 0
ita2 0 outn dc 0 ac 0
vtb1 load_b1 drive_b1 dc 0 ac 0
itb1 0 load_b1 dc 0 ac 0
vtb2 load_b2 drive_b2 dc 0 ac 0
itb2 0 load_b2 dc 0 ac 0
vtc1 load_c1 drive_c1 dc 0 ac 0
itc1 0 load_c1 dc 0 ac 0
vtc2 load_c2 drive_c2 dc 0 ac 0
itc2 0 load_c2 dc 0 ac 0
vtk1 load_k1 load_b2 dc 0 ac 0
itk1 0 load_k1 dc 0 ac 0
vtk2 load_k2 load_b1 dc 0 ac 0
itk2 0 load_k2 dc 0 ac 0


* photodiode source left open
ipd pdn pdp dc 0

.control
set wr_singlescale
set wr_vecnames

* Each run injects 1 per side, in antiphase (diff) or in phase (cm). The read-out
* takes the load-side voltage of the voltage run and the probe current of the
* current run; the driving side is the load side less the injected 2.
set loops = ( a b c k )
set loads1 = ( outp load_b1 load_c1 load_k1 )
set loads2 = ( outn load_b2 load_c2 load_k2 )

* Each op-amp's own input pair, for its gain in place. Loop k has no op-amp of
* its own and records OpampB's inputs again.
set inputs1 = ( iinp xdut.y2 xdut.z2 xdut.y2 )
set inputs2 = ( iinn xdut.y1 xdut.z1 xdut.y1 )

foreach differential 1 0
  if $differential = 1
    set mode = diff
    let sign = -1
    let phase = 180
    let count = 4
  else
    set mode = cm
    let sign = 1
    let phase = 0
    let count = 3
  end
  foreach index 1 2 3 4
    if $index <= count
      set loop = $loops[$index]
      set load1 = $loads1[$index]
      set load2 = $loads2[$index]
      set input1 = $inputs1[$index]
      set input2 = $inputs2[$index]

      alter @vt{$loop}1[acmag] = 1
      alter @vt{$loop}2[acmag] = 1
      alter @vt{$loop}2[acphase] = $&phase
      ac dec 40 10k 2g
      let vb = v($load1) + sign * v($load2)
      let vb_re = real(vb)
      let vb_im = imag(vb)
      let vin = v($input1) + sign * v($input2)
      let vin_re = real(vin)
      let vin_im = imag(vin)
      wrdata loop_{$loop}_{$mode}_voltage.txt vb_re vb_im vin_re vin_im
      alter @vt{$loop}1[acmag] = 0
      alter @vt{$loop}2[acmag] = 0
      alter @vt{$loop}2[acphase] = 0

      alter @it{$loop}1[acmag] = 1
      alter @it{$loop}2[acmag] = 1
      alter @it{$loop}2[acphase] = $&phase
      ac dec 40 10k 2g
      let ia = i(vt{$loop}1) + sign * i(vt{$loop}2)
      let ia_re = real(ia)
      let ia_im = imag(ia)
      wrdata loop_{$loop}_{$mode}_current.txt ia_re ia_im
      alter @it{$loop}1[acmag] = 0
      alter @it{$loop}2[acmag] = 0
      alter @it{$loop}2[acphase] = 0
    end
  end
end
.endc

* Output network at the capacitor corners

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../circuits/coil.spice
.include ../circuits/output_network.spice

* collector drive into a 50 ohm load
* The bank's output capacitance and collector bus (0.53 pF in an AC run of the core at tt) are part of the load.
icol 0 col dc 0 ac 1
cbank col 0 0.53p
vcc vcc 0 0
xload col rfout vcc 0 output_network
rload rfout 0 50

* RFOUT drive with the collector open, since the bank collector is a current source
iout 0 port dc 0 ac 1
vcc2 vcc2 0 0
cbank2 open 0 0.53p
xback open port vcc2 0 output_network

.control
set num_threads=1
let k = 0
foreach corner typ wcs bcs
  echo "running cap corner $corner"

  * load the corner
  if k = 1
    alterparam cap_carea = 1.65e-15
    alterparam cap_cpara = 1.1
    reset
  end
  if k = 2
    alterparam cap_carea = 1.35e-15
    alterparam cap_cpara = 0.9
    reset
  end

  * spot points at f0, 2f0 and 3f0
  * The harmonic transfers compare RFOUT at 2f0 and 3f0 with f0 for equal collector current.
  ac lin 3 2.44e9 7.32e9
  let zc = v(col)
  let zmag = mag(zc)
  let zph = 180/pi*ph(zc)
  let zre = real(zc)
  let zim = imag(zc)
  let loss = 10*log10(zre[0]*50/mag(v(rfout)[0])^2)
  let h2 = db(v(rfout)[1]) - db(v(rfout)[0])
  let h3 = db(v(rfout)[2]) - db(v(rfout)[0])
  let zmag0 = zmag[0]
  let zph0 = zph[0]
  let zre0 = zre[0]
  let zim0 = zim[0]
  let zmag1 = zmag[1]
  let zmag2 = zmag[2]
  echo "zcol_mag_f0_$corner = $&zmag0"
  echo "zcol_phase_f0_$corner = $&zph0"
  echo "zcol_re_f0_$corner = $&zre0"
  echo "zcol_im_f0_$corner = $&zim0"
  echo "zcol_mag_2f0_$corner = $&zmag1"
  echo "zcol_mag_3f0_$corner = $&zmag2"
  echo "loss_f0_db_$corner = $&loss"
  echo "h2_transfer_db_$corner = $&h2"
  echo "h3_transfer_db_$corner = $&h3"

  * sweep 0.1 to 30 GHz
  ac dec 1000 0.1e9 30e9

  * collector peak from 3.5f0 to 8f0, where the traps and choke ring with the bank
  let zband = mag(v(col))
  let zband_max = 0
  let f_band = 0
  let i = 0
  let n = length(zband)
  while i < n
    if real(frequency[i]) ge 8.54e9
      if real(frequency[i]) le 19.52e9
        if zband[i] gt zband_max
          let zband_max = zband[i]
          let f_band = real(frequency[i])/1e9
        end
      end
    end
    let i = i + 1
  end
  echo "zcol_max_band_$corner = $&zband_max"
  echo "zcol_max_band_freq_ghz_$corner = $&f_band"

  * output reflection with the collector open
  let s22 = (v(port) - 50)/(v(port) + 50)
  let inv = 1/mag(s22)
  let inv_min = vecmin(inv)
  let i = 0
  let f_min = 0
  let n = length(inv)
  while i < n
    if inv[i] = inv_min
      let f_min = frequency[i]
    end
    let i = i + 1
  end

  * report the reflection
  let fg = real(f_min)/1e9
  echo "s22_inv_min_$corner = $&inv_min"
  echo "s22_inv_min_freq_ghz_$corner = $&fg"

  destroy all
  let k = k + 1
end
.endc
.end

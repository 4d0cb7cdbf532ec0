* corner.inc  process and temperature class of the run
* ==========================================================================
* insert_search.py types these lines into the control block of a deck,
* ahead of its first analysis. The deck must hold the sources vdd and
* vctrl, the block as xdut, and a node celsius driven by a B-source at
* v = temper. corner_index is 3 * corner_process + corner_temperature,
* with process 0 ss, 1 tt, 2 ff and temperature 0 -40 C, 1 27 C, 2 125 C.

* --------------------------------------------------------------------------
* splits
* --------------------------------------------------------------------------
* v(xdut.vbp) at VCTRL = 0.9 V and nominal VDD sorts the process, with one
* pair of splits per temperature class. The classes part at -6.5 C and
* 76 C, halfway between the corner temperatures.
*                                  -40 C  27 C   125 C
compose corner_split_slow   values 0.892  0.971  1.097
compose corner_split_fast   values 0.946  1.025  1.149
let corner_probe       = 0.9
let corner_celsius     = 0
let corner_vbp         = 0
let corner_temperature = 1
let corner_process     = 1
let corner_index       = 0

* --------------------------------------------------------------------------
* probe
* --------------------------------------------------------------------------
* The probe reads the initial solution of a short transient, in which
* .ic holds OSC low. A plain operating point would have to find the ring's
* metastable point, and at ss -40 C only ngspice's transient fallback does.
alter vctrl dc = $&corner_probe
tran 10p 20p
let corner_celsius = v(celsius)[0]
let corner_vbp     = v(xdut.vbp)[0]
destroy all

if corner_celsius < -6.5
  let corner_temperature = 0
end
if corner_celsius > 76
  let corner_temperature = 2
end
if corner_vbp < corner_split_slow[corner_temperature]
  let corner_process = 0
end
if corner_vbp > corner_split_fast[corner_temperature]
  let corner_process = 2
end
let corner_index = 3 * corner_process + corner_temperature
echo "corner $&corner_index, process $&corner_process, temperature $&corner_temperature, vbp $&corner_vbp V at $&corner_celsius C"

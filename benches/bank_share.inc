* Share of the drive at f0 that reaches the RF bus

* Port 1 drives alone, and a 1 V port behind 50 ohm has 2.5 mW available. The bus current is the series
* coil's less the shunt capacitor's, which is its kit capacitance behind the kit's 55 mohm.
* A let that fails keeps the value before it, so the share starts at -1 and a share under 0 stops the deck.
.control
alter vport2 acmag = 0
ac lin 1 2.44g 2.44g
let bank_share = -1
let shunt_farad = @c.xdut.xsplit.xinput.xcshunt.c1[capacitance]
let shunt_current = v(xdut.xsplit.xinput.m1)/(0.055 + 1/(j(2*pi*2.44e9*shunt_farad)))
let bus_current = l.xdut.xsplit.xinput.xlseries.lcoil#branch - shunt_current
let bus_power = 0.5*real(v(xdut.xsplit.rfb)*(real(bus_current) - j(imag(bus_current))))
let bank_share = real(bus_power)/2.5e-3
if bank_share < 0
  echo "bank_share: no share read at the RF bus"
  quit 1
end
echo "shunt_farad = $&shunt_farad"
echo "bank_share = $&bank_share"
.endc

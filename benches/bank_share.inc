* Share of the drive at f0 that reaches the RF bus

* Port 1 drives alone, and a 1 V port behind 50 ohm has 2.5 mW available. The bus current is the DC
* block's, from its kit capacitance behind the kit's 55 mohm. The bus's 2 kohm bleed is counted with it.
* A let that fails keeps the value before it, so the share starts at -1 and a share under 0 stops the deck.
.control
alter vport2 acmag = 0
ac lin 1 2.44g 2.44g
let bank_share = -1
let block_farad = @c.xdut.xsplit.xinput.xcblock.c1[capacitance]
let bus_current = (v(rfin) - v(xdut.xsplit.rfb))/(0.055 + 1/(j(2*pi*2.44e9*block_farad)))
let bus_power = 0.5*real(v(xdut.xsplit.rfb)*(real(bus_current) - j(imag(bus_current))))
let bank_share = real(bus_power)/2.5e-3
if bank_share < 0
  echo "bank_share: no share read at the RF bus"
  quit 1
end
echo "block_farad = $&block_farad"
echo "bank_share = $&bank_share"
.endc

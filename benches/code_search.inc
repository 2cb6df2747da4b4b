* DAC code search

* drive the six code inputs from the deck, each through a logic source resistance
vcode0 code0_src 0 0
vcode1 code1_src 0 0
vcode2 code2_src 0 0
vcode3 code3_src 0 0
vcode4 code4_src 0 0
vcode5 code5_src 0 0
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rcode5 code5_src code5 1k

* hold the comparator awake through the search, as CAL_DONE does
vpark park_src 0 0
rpark park_src park 1k
.csparam vlogic_cs = {vlogic}

* Search the code as the SAR does, one trial a microsecond from 2 us, reading the macro's own comparator.
* The deck starts the transient with search_stop set and the stops at 3 to 8 us registered.
.control
let code_value = 0
let code_bit = 5
while code_bit >= 0
  let code_trial = code_value + 2^code_bit
  let code_index = 0
  while code_index <= 5
    let code_level = vlogic_cs*(floor(code_trial/2^code_index) - 2*floor(code_trial/2^(code_index+1)))
    alter vcode$&code_index dc = $&code_level
    let code_index = code_index + 1
  end
  resume
  let code_comp = v(comp)[length(v(comp)) - 1]
  if code_comp > vlogic_cs/2
    let code_value = code_trial
  end
  let code_bit = code_bit - 1
end

* apply the final code and park the comparator
let code_index = 0
while code_index <= 5
  let code_level = vlogic_cs*(floor(code_value/2^code_index) - 2*floor(code_value/2^(code_index+1)))
  alter vcode$&code_index dc = $&code_level
  let code_index = code_index + 1
end
alter vpark dc = $&vlogic_cs
echo "code = $&code_value"
.endc

* Gain pins held at the deck's gain parameter from t=0
bgain1 gain1src 0 v = {gain == 8 ? 1 : 0}*v(vdd)
bgain0 gain0src 0 v = {gain == 2 ? 1 : 0}*v(vdd)

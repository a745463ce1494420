* Power-down supply current, averaged from 6 to 8 us of the deck's transient
.control
if vecmax(time) lt 8u
  echo "powerdown_measure: the transient stops before 8 us"
else
  meas tran idda_pd avg vdda#branch from=6u to=8u
  let idda_ua = -idda_pd*1e6
  print idda_ua
end
.endc

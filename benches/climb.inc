* climb
* Control lines that climb, in direction d (0: flips from VBF = +3 V, 1: from -3 V;
* VPRE set by the including deck), from the code cur to the code whose two neighbours both
* give a lower flip ratio, in the flip path (benches/flippath.inc) with CAL_DONE high. The
* flip ratio has one peak over the codes in each direction (doc/notes/sweep-split.rst), so
* the climb ends on the best code of an exhaustive sweep. Each code's ratio goes to
* rat[64*d + code] (-1 until simulated; a code already simulated is not run again). Uses the
* vectors go, j, cc, nxt, rbest, code, b0-b5, tend, wlast, clast (the last width and its
* code, the bound of the next run), tr, tf, ta, vbf0, vbf1, rr, npts, ptssum, nflip, ptsmax,
* and vh, vddc and tmx from the including deck.
let go = 1
while go > 0
  let j = -1
  while j le 1
    let cc = cur + j
    if (cc ge 0) and (cc le 63)
      if rat[64*d + cc] lt 0
        let code = cc
.include benches/flipcode.inc
        let tend = 0.2u + 1.3*wlast*(76 - clast)/(76 - code) + 1.3u
        tran 10n $&tend 0 $&tmx
        let npts = length(time)
        let ptssum = ptssum + npts
        let nflip = nflip + 1
        let ptsmax = ptsmax*(ptsmax ge npts) + npts*(npts gt ptsmax)
        let vbf = v(vhar_p) - v(vhar_n)
        meas tran tr when v(flip)=$&vh rise=1
        meas tran tf when v(flip)=$&vh fall=1
        let ta = tf + 1.0u
        if ta gt tend
          echo "climb: FLIP fell at $&tf s, less than 1 us before the run's end $&tend s"
          quit 1
        end
        let wlast = tf - tr
        let clast = code
        meas tran vbf0 find vbf at=0.19u
        meas tran vbf1 find vbf at=$&ta
        let rat[64*d + cc] = abs(vbf1)/abs(vbf0)
        let rr = rat[64*d + cc]
        echo "flip ratio: dir $&d, code $&cc, $&rr"
      end
    end
    let j = j + 1
  end
  let nxt = cur
  let rbest = rat[64*d + cur]
  if cur gt 0
    if rat[64*d + cur - 1] gt rbest
      let nxt = cur - 1
      let rbest = rat[64*d + cur - 1]
    end
  end
  if cur lt 63
    if rat[64*d + cur + 1] gt rbest
      let nxt = cur + 1
    end
  end
  if nxt = cur
    let go = 0
  end
  let cur = nxt
end

* follow.ctl: follow one rising edge through the line, and time its true delay (design review RL-1).
* Included into a .control section (.include $ROOT/benches/lib/follow.ctl) where a transient of the whole loop
* (cells/amrift.spice) or of the line alone (benches/lib/lineload.spice) is the current plot; both name the line's
* nets xdut.refd, xdut.t1 ... xdut.t8, xdut.fb.
* In (string variables, set with set NAME = "$&vector"): fo_t0, the time after which the edge's refd rise comes;
* fo_n, the stages it travels (5 to 8); fo_vh, the threshold (VDD/2); fo_tend, the end of the data;
* fo_quiet: 0 for a figure (a measure that finds nothing prints "Error: ..." and the run fails), 1 for a search
* trial (each rise is first looked for in the vectors, so an edge that has not come by fo_tend is reported, not
* failed).
* The edge: refd's first rise after fo_t0, then the first t1 rise after it, each t_k rise after t_(k-1)'s, up to
* t_N, then the first fb rise after t_N's. A stage delay is always under T, and edges enter the line T apart, so
* each rise found is the same edge's: a line at 2 T reads a delay of 2 T, not 0.
* Out (const plot): fo_tap[0] (refd), fo_tap[1 .. N] (the taps), fo_f (fb), fo_d = fo_f - fo_tap[0];
* fo_bad: 0 when every rise was found, 1 when one was not (figure mode: after an "Error:" line), 2 when the
* edge had not come by fo_tend (search mode); fo_fbown: 1 when fb rose within 0.5 ns of t_N (the rise is the
* edge's own), 0 when it did not (a select change moved fb before the edge came: then fo_f is not this edge's).
* the results live in the const plot (a vector made from a transient's plot would die with it)
set fo_plot = $curplot
setplot const
let fo_bad = 0
let fo_fbown = 0
let fo_d = -1
let fo_f = -1
let fo_tap = vector(9)*0 - 1
let fo_tp = $fo_t0
let fo_k = 0
let fo_go = 0
setplot $fo_plot
foreach fo_node refd t1 t2 t3 t4 t5 t6 t7 t8 fb
  if const.fo_bad = 0
    let const.fo_go = 1
    if const.fo_k gt 0
      if const.fo_k gt $fo_n
        let const.fo_go = 0
      end
    end
    if const.fo_k = 9
      let const.fo_go = 1
    end
    if const.fo_go = 1
      if $fo_quiet = 1
        * a rising crossing after fo_tp exists if a point above VDD/2 follows one below it, both after fo_tp (the
        * node may still be high from the edge before: then it must fall first); integ() of the low points is
        * above 0 from the first of them on
        let fo_lo = (time gt const.fo_tp)*(v(xdut.$fo_node) lt $fo_vh)
        let fo_seen = integ(fo_lo)
        let fo_up = vecmax((fo_seen gt 0)*(v(xdut.$fo_node) gt $fo_vh))
        if fo_up lt 0.5
          let const.fo_bad = 2
        end
      end
    end
    if const.fo_go = 1
      if const.fo_bad = 0
        let fo_tx = -1
        meas tran fo_tx when v(xdut.$fo_node)=$fo_vh rise=1 td=$&const.fo_tp > /dev/null
        if fo_tx lt 0
          let const.fo_bad = 1
          if $fo_quiet = 0
            echo "Error: follow: no rise of $fo_node after t = $&const.fo_tp s"
          end
        else
          if const.fo_k lt 9
            let const.fo_tap[const.fo_k] = fo_tx
          else
            let const.fo_f = fo_tx
          end
          let const.fo_tp = fo_tx
        end
      end
    end
  end
  let const.fo_k = const.fo_k + 1
end
if const.fo_bad = 0
  let const.fo_d = const.fo_f - const.fo_tap[0]
  let const.fo_fbown = 1
  if const.fo_f - const.fo_tap[$fo_n] gt 0.5e-9
    let const.fo_fbown = 0
  end
end

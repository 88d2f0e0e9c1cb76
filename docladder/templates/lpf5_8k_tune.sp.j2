{%- macro crossing(sweep, spacing) -%}
ac lin 1 {{ tuning.reference_hz }} {{ tuning.reference_hz }}
let reference = vdb(outp,outn)
set reference_plot = "$curplot"
ac {{ sweep }}
let excess = vdb(outp,outn)-{$reference_plot}.reference+{{ tuning.drop_db }}
let count = length(excess)
let above = mean(excess gt 0)*count
let upper = above-(above gt count-0.5)+(above lt 0.5)
let lower = upper-1
let fraction = excess[lower]/(excess[lower]-excess[upper])
{% if spacing == "lin" -%}
let crossing = real(frequency[lower]+fraction*(frequency[upper]-frequency[lower]))
{% else -%}
let crossing = exp(ln(real(frequency[lower]))+fraction*ln(real(frequency[upper]/frequency[lower])))
{% endif -%}
let where = (above gt count-0.5)-(above lt 0.5)
let ordered = mean((excess gt 0) eq (vector(count) lt above))
set sweep_plot = "$curplot"
setplot const
let fc_now = {$sweep_plot}.crossing/{{ tuning.ratio }}
* a gain that crosses the -3 dB level more than once leaves the cutoff undecided
let where = {$sweep_plot}.where+(2-{$sweep_plot}.where)*({$sweep_plot}.ordered lt 1)
destroy $reference_plot $sweep_plot
{%- endmacro -%}

{%- macro window() -%}
{{ crossing("lin %d %.6g %.6g" % (tuning.points, tuning.window_hz[0], tuning.window_hz[1]), "lin") }}
let tune_ok = tune_ok*(where ne 2)
let reached = (where eq 1)+(where eq 0)*(fc_now ge {{ tuning.target_hz - tuning.tolerance_hz }})
let close = (where eq 0)*(abs(fc_now-{{ tuning.target_hz }}) le {{ tuning.tolerance_hz }})
{%- endmacro -%}

{%- macro set_ictrl(source, parameter, value) -%}
let ictrl_now = {{ value }}
set ictrl_now = "$&ictrl_now"
alter {{ source }} {{ parameter }} = $ictrl_now
{%- endmacro -%}

{%- macro tune(source, parameter) -%}
* lowest band whose cutoff reaches {{ tuning.target_hz|int }} Hz at ictrl_max
setplot const
let tune_ok = 1
let done = 0
let band = -1
{{ set_ictrl(source, parameter, tuning.ictrl_max) }}
{% for band in tuning.bands -%}
if band lt 0
  alter vband0 dc = {{ vdd * (band % 2) }}
  alter vband1 dc = {{ vdd * (band // 2) }}
  {{ window()|indent(2) }}
  if reached gt 0
    let band = {{ band }}
    let done = close
  end
end
{% endfor -%}
if band lt 0
  let band = {{ tuning.bands[-1] }}
  let tune_ok = 0
  let done = 1
end

* the band's cutoff at ictrl_min must lie at or below the target
if done eq 0
  {{ set_ictrl(source, parameter, tuning.ictrl_min)|indent(2) }}
  {{ window()|indent(2) }}
  let done = close
  if (close eq 0) & (reached gt 0)
    let tune_ok = 0
    let done = 1
  end
end

* bisection of log(ictrl) between the range ends
let low = ln({{ tuning.ictrl_min }})
let high = ln({{ tuning.ictrl_max }})
let steps = 0
repeat {{ tuning.steps }}
  if done eq 0
    let middle = 0.5*(low+high)
    {{ set_ictrl(source, parameter, "exp(middle)")|indent(4) }}
    {{ window()|indent(4) }}
    let steps = steps+1
    let done = close
    if reached gt 0
      let high = middle
    else
      let low = middle
    end
  end
end
if done eq 0
  let tune_ok = 0
end

* cutoff at the tuned point, from a wide sweep when the window misses it
if where ne 0
  {{ crossing("dec %d %.6g %.6g" % (tuning.wide_per_decade, tuning.wide_hz[0], tuning.wide_hz[1]), "log")|indent(2) }}
end
let ictrl_ua = 1e6*ictrl_now
echo "band = $&band"
echo "ictrl_ua = $&ictrl_ua"
echo "tune_steps = $&steps"
echo "tune_ok = $&tune_ok"
if where eq 0
  let fc_hz = fc_now
  echo "fc_hz = $&fc_hz"
else
  echo "no -3 dB crossing from {{ tuning.wide_hz[0]|int }} to {{ tuning.wide_hz[1]|int }} Hz, so fc_hz is not printed"
end

* every node's common mode at the tuned operating point
op
let cm_error_mv = 0
{% for node in nodes -%}
let error = abs(1e3*(0.5*(v({{ node.nets[0] }})+v({{ node.nets[1] }}))-v(vcm)))
let cm_error_mv = cm_error_mv+(error-cm_error_mv)*(error gt cm_error_mv)
{% endfor -%}
echo "cm_error_mv = $&cm_error_mv"
{%- endmacro -%}

* worst phase margin over the runs of margin.ctl
if $?margin_runs = 0
  echo "no pm_deg: no loop gain was read"
else
  if $margin_voids gt 0
    echo "no pm_deg: $margin_voids of $margin_runs loop gains have no phase margin"
  else
    echo "pm_deg = $margin_worst"
    echo "worst phase margin at $margin_place, among $margin_runs loop gains"
  end
end

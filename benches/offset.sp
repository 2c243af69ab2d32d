* offset: input-referred offset of telescopic_ota, one value for each mismatch sample
* The differential input is swept around vcmi until the outputs balance, with the search of the ac bench
* run again from the other rail where the first direction jumps over balance (offset_search.inc).

.include ota_bench.inc
.include ota_nodeset.inc

.control
set num_threads=1

* node sets at this run's temperature
alterparam nodeset_temp = $temp
reset

.include offset_search.inc

* a search that found no balance either way prints no figure, which voids the run
if offset < 0.5
  let vos_mv = offset * 1e3
  echo "vos_mv = $&vos_mv"
  alter vid dc = offset
  op
  let helper_drop_mv = abs(i(vhelp)) * 1e9
  echo "helper_drop_mv = $&helper_drop_mv"
end
.endc
.end

# plgen from the command line. Without its kit (PDK_ROOT unset, empty or without the
# rule table's kit; PDK naming another kit) it says nokit, exits non-zero and writes
# nothing, for --stick and --site-lef alike. A stand-in kit (plgen only looks for the
# kit's Magic tech file) shows the same calls draw when the kit is there, and that a
# refused stick source writes nothing either.
#   cmake -DPLGEN=.. -DRULES=.. -DSTICK=.. -DREFUSED=.. -DWORK=.. -P cli.cmake
file(REMOVE_RECURSE "${WORK}")
file(MAKE_DIRECTORY "${WORK}/kit/sky130A/libs.tech/magic")
file(WRITE "${WORK}/kit/sky130A/libs.tech/magic/sky130A.tech" "")
set(failed 0)

# run(WANT MODE STICK env...): WANT is ok, nokit or refused; MODE is stick or site
function(run want mode stick)
  file(REMOVE_RECURSE "${WORK}/out")
  file(MAKE_DIRECTORY "${WORK}/out")
  if(mode STREQUAL "site")
    set(args --site-lef "${WORK}/out/plsite.lef")
  else()
    set(args --stick "${stick}" --out "${WORK}/out")
  endif()
  execute_process(COMMAND "${CMAKE_COMMAND}" -E env ${ARGN} "${PLGEN}" --rules "${RULES}" ${args}
                  RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  file(GLOB written "${WORK}/out/*")
  set(what "${want} ${mode} [${ARGN}]")
  if(want STREQUAL "ok")
    if(NOT rc EQUAL 0 OR NOT written)
      message(SEND_ERROR "${what}: exit ${rc}, wrote '${written}': ${err}")
    endif()
  else()
    if(rc EQUAL 0 OR written)
      message(SEND_ERROR "${what}: exit ${rc}, wrote '${written}'")
    endif()
    string(FIND "${err}" "nokit" at)
    if(want STREQUAL "nokit" AND at EQUAL -1)
      message(SEND_ERROR "${what}: no 'nokit' in: ${err}")
    elseif(want STREQUAL "refused" AND NOT at EQUAL -1)
      message(SEND_ERROR "${what}: a refused source is no kit problem: ${err}")
    endif()
  endif()
endfunction()

foreach(mode stick site)
  run(nokit ${mode} "${STICK}" --unset=PDK_ROOT --unset=PDK)
  run(nokit ${mode} "${STICK}" PDK_ROOT= --unset=PDK)
  run(nokit ${mode} "${STICK}" "PDK_ROOT=${WORK}/nokit" --unset=PDK)
  run(nokit ${mode} "${STICK}" "PDK_ROOT=${WORK}/kit" PDK=nokit)
  run(nokit ${mode} "${STICK}" "PDK_ROOT=${WORK}/kit" PDK=)
  run(ok ${mode} "${STICK}" "PDK_ROOT=${WORK}/kit" --unset=PDK)
  run(ok ${mode} "${STICK}" "PDK_ROOT=${WORK}/kit" PDK=sky130A)
endforeach()
run(refused stick "${REFUSED}" "PDK_ROOT=${WORK}/kit" PDK=sky130A)

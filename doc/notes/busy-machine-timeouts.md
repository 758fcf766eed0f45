# Time-outs on a busy machine

A second run of .ci/run (commit c0662df) shared the machine with crossing runs, and the four detector transients on the extracted core passed signoff's default 30 minute time-out and were stopped, as were the four detector crossings and a first long P1dB sweep. Each such run takes some 30 minutes of CPU on the extracted core. The detector, p1db, enable_settling and antiphase benches now hold 90 minutes, the long P1dB sweep 300 minutes, and the run at 5d687c5 finished whole in 45 minutes. The detector and p1db crossings on the extracted core are still to be run again.

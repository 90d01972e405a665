# DQS delay line: code latch overwritten by the strobe-domain register

The strobe-domain register read the code latch at its storage node through a transmission gate. Both nodes were held only by weak keepers, so the register's own keeper won and wrote its old value back into the latch. The register now reads the latch's driven inverter output, and it uses clocked feedback instead of ratioed keepers.

{%- set topo = "c" -%}
{%- include "cells/opamp.spice.j2" -%}

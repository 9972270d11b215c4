cd . && bash -e -o pipefail -c 'PYTHONPATH=. python3 benches/osc.py'

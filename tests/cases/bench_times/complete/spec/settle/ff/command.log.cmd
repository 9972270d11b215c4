cd . && bash -e -o pipefail -c 'PYTHONPATH=. python3 benches/settle.py'

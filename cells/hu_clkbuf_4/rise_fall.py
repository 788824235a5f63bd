# Rise and fall of X at slew 0.05 ns, load 31 fF, bilinear in the 7 x 7 tables of each Liberty given:
#   python3 cells/hu_clkbuf_4/rise_fall.py LIB CELL [LIB CELL ...]  (the table in datasheet.md)
import re,sys,bisect
def table(txt,cell,kind):
    i=txt.find('cell ("%s")'%cell); seg=txt[i:]
    j=seg.find(kind+' ('); seg=seg[j:j+3000]
    i1=[float(x) for x in re.search(r'index_1\("([^"]+)"',seg).group(1).split(',')]
    i2=[float(x) for x in re.search(r'index_2\("([^"]+)"',seg).group(1).split(',')]
    vals=re.search(r'values\((.*?)\);',seg,re.S).group(1)
    rows=[[float(x) for x in r.split(',')] for r in re.findall(r'"([^"]+)"',vals)]
    return i1,i2,rows
def interp(i1,i2,rows,s,c):
    def f(ax,v):
        k=max(1,min(len(ax)-1,bisect.bisect_left(ax,v))); return k-1,k,(v-ax[k-1])/(ax[k]-ax[k-1])
    a,b,t=f(i1,s); c0,c1,u=f(i2,c)
    r=lambda i: rows[i][c0]*(1-u)+rows[i][c1]*u
    return r(a)*(1-t)+r(b)*t
for path,cell in [(a,b) for a,b in zip(sys.argv[1::2],sys.argv[2::2])]:
    txt=open(path).read()
    out=[]
    for k in ['cell_rise','cell_fall','rise_transition','fall_transition']:
        out.append(interp(*table(txt,cell,k),0.05,0.031)*1000)
    print(cell,'rise %.1f fall %.1f ps; trans rise %.1f fall %.1f ps; fall/rise %.2f'%(*out,out[1]/out[0]))
